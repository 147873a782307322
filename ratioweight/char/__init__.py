"""ngspice characterisation of the row cells: decks, pool, measures and the results files
(build/char/CORNER/CELL.json) that liberty.py turns into lib/ratioweight_CORNER.lib.

    python -m ratioweight.char --corners typ slow --cells mux2_x1 ebufn_x2 [--jobs N]

Only the netlists that `signoff extract` writes (build/extracted/CELL.spice) are simulated,
with the kit's models, as sign-off's arcs check simulates them again.
"""
