# Design failures

Each entry gives what failed, where it was seen, the cause and the fix.

## Operating point lost on the storage nodes

Every bench that held the array failed its operating point at tt, ss_cold and sf_cold, and ngspice
fell back silently to a transient start. The storage node floats behind pA leakage, and with the
MIM's plate resistor in series on that side Newton did not converge. The MIM now has its top plate
(PLUS) on VSS and its bottom plate on the storage node, and the operating point converges at every
corner. The bottom plate faces the substrate, so strobe lines must stay out from under the MIM in
layout, or be shielded by VSS.

## Storage node over its budget

With a 100 fF MIM the storage node reached 126.5 fF at cap wcs, against a 126 fF limit. The MIM was
cut to 97 fF nominal (8 um x 8 um) and the dummies' shared diffusion is counted once, giving
123.8 fF at ss_cold.

## Read gain lost in the select switch

A 2 um select PMOS dropped enough of the follower output to bring the read gain to 0.82, at the edge
of the 0.80 window. An 8 um select device gives 0.94 to 0.97 from a real stored step.
