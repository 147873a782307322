# Cases of the characteriser's tests (written by hand)

- `tbuf_x1.spice`: a three-state buffer (Z = A while TE_B = 0) of sg13_lv devices, written by
  hand, on which tests/test_char_sim.py runs the characteriser and second decks.
- `wrdata_ok.txt`: an ngspice wrdata file (wr_singlescale, wr_vecnames) with figures chosen by
  hand; `wrdata_garbled.txt` holds a value that is no number, `wrdata_short_row.txt` a row one
  value short.
- `op_ok.log`: the `state K` / `name = value` lines of a leakage deck; `op_missing_state.log`,
  `op_garbled.log` and `op_missing_current.log` each break one thing in it.
- `tran_ok.log`, `tran_not_converged.log`: an ngspice log without and with
  "Timestep too small".
