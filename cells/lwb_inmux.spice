.subckt lwb_inmux in vtest test inbus vdd vddhv vss

* test complement on vdd
xtp testb test vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtn testb test vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* vdd detector, as in lwb_decoder
xvn vddsense vdd vss vss sg13_hv_nmos w=0.7u l=1.5u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xvp vddsense vss vddhv vddhv sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvf vddsense vddok vddhv vddhv sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvc vddhv vddsense cap_cmim w=5u l=5u
xvn1 vddok vddsense vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvp1 vddok vddsense vddhv vddhv sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvn2 vddlow vddok vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xvp2 vddlow vddok vddhv vddhv sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* level shifter to vddhv
* xlsr sets the latch while vdd is absent, because test and testb are then both low
xlsn1 lsb test vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xlsn2 ls testb vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xlsp1 lsb ls vddhv vddhv sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlsp2 ls lsb vddhv vddhv sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlsr ls vddlow vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* gate drivers
* the last stage is a nor with vddlow, so both pass gates stay off until vdd is up. its series
* pmos pair is twice as wide as the single pull-up it replaces.
xdsn1 sigb lsb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdsp1 sigb lsb vddhv vddhv sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdsn2 gsig sigb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdsr gsig vddlow vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdsp2 gsig sigb sigp vddhv sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdsp3 sigp vddlow vddhv vddhv sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdtn1 tstb ls vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdtp1 tstb ls vddhv vddhv sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdtn2 gtst tstb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdtr gtst vddlow vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdtp2 gtst tstb tstp vddhv sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdtp3 tstp vddlow vddhv vddhv sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* gate holds from the vdd side
* with vdd up first, neither the detector nor the drivers conduct until vddhv nears 0.7 v, and the
* off test gate floated up to 0.41 v at ss_cold. test and testb are already valid then, so each gate
* gets a pull-down that agrees with its driver and draws no static current. 0.3u sinks 7 ua at
* ss_cold and fights the 4u driver stack only for the shifter delay after test changes.
xdsl gsig test vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdtl gtst testb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* pass gates
xsig inbus gsig in vss sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xtst inbus gtst vtest vss sg13_hv_nmos w=6u l=0.45u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

.ends lwb_inmux
