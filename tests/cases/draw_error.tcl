# Test stub: sg13_lv_nmos_draw raises a Tcl error, as a broken generator would.
proc sg13g2::sg13_lv_nmos_draw {parameters} {
    error "stub: sg13_lv_nmos_draw failed"
}
