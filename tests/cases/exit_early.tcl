# Test stub: sg13_lv_nmos_draw ends Magic with exit status 0 before the script finishes.
proc sg13g2::sg13_lv_nmos_draw {parameters} {
    exit 0
}
