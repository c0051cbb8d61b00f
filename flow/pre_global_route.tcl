# pin access with the default three points per pin takes ten times as long on this kit's cells,
# and one point routes this block cleanly
rename pin_access stock_pin_access
proc pin_access {args} {
    stock_pin_access -min_access_points 1 {*}$args
}
