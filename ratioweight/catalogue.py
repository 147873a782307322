"""Library cell name -> (PCell, parameters, ports, kind): the cells that make_cell.py builds."""

import sys

from . import counter73, minnick

# Ports of sttl_sense in schematic order: the summing inputs, the sense enable and its
# complement, the reset gate, the outputs, the supplies.
SENSE_PORTS = {"I1": "INPUT", "I2": "INPUT", "E": "INPUT", "EB": "INPUT", "RB": "INPUT",
               "Q": "OUTPUT", "QB": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}

# name: PCell name in the library "ratioweight", its string parameters, the ports with
# their directions (schematic order: inputs, outputs, supplies), whether it is a row cell,
# and each output's Liberty function (with three_state: the Liberty condition under which
# that output is high impedance). Liberty and the Verilog models are written from these;
# a cell with no function (capnet) has neither. The STTL leaf cells are blocks inside the
# counter with "liberty": False: no Liberty and no characterisation, their functions judged
# by sign-off's logic check against the hand-written models in cells/models/.
CELLS = {
    "mux2_x1": {
        "pcell": "mux2",
        "params": {"drive": "1"},
        "ports": {"A0": "INPUT", "A1": "INPUT", "S": "INPUT", "X": "OUTPUT",
                  "VDD": "INOUT", "VSS": "INOUT"},
        "row": True,
        "function": {"X": "(!S&A0)|(S&A1)"},
        "three_state": {},
    },
    "ebufn_x2": {
        "pcell": "ebufn",
        "params": {"drive": "2"},
        "ports": {"A": "INPUT", "TE_B": "INPUT", "Z": "OUTPUT",
                  "VDD": "INOUT", "VSS": "INOUT"},
        "row": True,
        "function": {"Z": "A"},
        "three_state": {"Z": "TE_B"},
    },
    # The (7,3) counter's shared input network: one unit on each input plate, from minnick.py.
    "capnet": {
        "pcell": "capnet",
        "params": {"weights": ",".join(f"{w:g}" for w in minnick.input_weights(7))},
        "ports": {**{f"P{k}": "INPUT" for k in range(7)}, "T": "INOUT"},
        "row": False,
        "function": {},
        "three_state": {},
    },
    # The STTL gate's leaf cells, blocks that the gate's layout places and wires.
    "sttl_drv": {
        "pcell": "sttl_drv",
        "params": {},
        "ports": {"X": "INPUT", "R": "INPUT", "P": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"},
        "row": False,
        "function": {"P": "X|R"},
        "three_state": {},
        "liberty": False,
    },
    "sttl_en1": {
        "pcell": "sttl_en",
        "params": {"gates": "1"},
        "ports": {"Q0": "INPUT", "QB0": "INPUT", "EN": "OUTPUT", "ENB": "OUTPUT",
                  "VDD": "INOUT", "VSS": "INOUT"},
        "row": False,
        "function": {"ENB": "!(Q0&QB0)", "EN": "Q0&QB0"},
        "three_state": {},
        "liberty": False,
    },
    "sttl_en3": {
        "pcell": "sttl_en",
        "params": {"gates": "3"},
        "ports": {"Q0": "INPUT", "QB0": "INPUT", "Q1": "INPUT", "QB1": "INPUT",
                  "Q2": "INPUT", "QB2": "INPUT", "EN": "OUTPUT", "ENB": "OUTPUT",
                  "VDD": "INOUT", "VSS": "INOUT"},
        "row": False,
        "function": {"EN": "!(!(Q0&QB0)&!(Q1&QB1)&!(Q2&QB2))",
                     "ENB": "!(Q0&QB0)&!(Q1&QB1)&!(Q2&QB2)"},
        "three_state": {},
        "liberty": False,
    },
    # The STTL gate's event order from its enable E: RB = !E first, R = E next, ES = E last.
    "sttl_phase": {
        "pcell": "sttl_phase",
        "params": {},
        "ports": {"E": "INPUT", "RB": "OUTPUT", "R": "OUTPUT", "ES": "OUTPUT",
                  "VDD": "INOUT", "VSS": "INOUT"},
        "row": False,
        "function": {"RB": "!E", "R": "E", "ES": "E"},
        "three_state": {},
        "liberty": False,
    },
    # The STTL gate's sense amplifier with reset switches on I1 and I2, and with I2's alone
    # (I1 reset elsewhere). No Liberty function; its Verilog model is written separately.
    "sttl_sense": {
        "pcell": "sttl_sense",
        "params": {"reset": "both"},
        "ports": SENSE_PORTS,
        "row": False,
        "function": {},
        "three_state": {},
    },
    "sttl_sense_i2": {
        "pcell": "sttl_sense",
        "params": {"reset": "i2"},
        "ports": SENSE_PORTS,
        "row": False,
        "function": {},
        "three_state": {},
    },
    # The (7,3) counter's layer-1 gates: one STTL gate each, at thresholds 2, 4 and 6 (blocks
    # with no Liberty function; their Verilog models are written by hand, cells/models/).
    **{f"gate{t}p": {
        "pcell": "sttl_gate",
        "params": {"weights": "1,1,1,1,1,1,1", "threshold": str(t)},
        "ports": {**{f"X{k}": "INPUT" for k in range(7)}, "E": "INPUT", "Q": "OUTPUT",
                  "QB": "OUTPUT", "EN": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"},
        "row": False,
        "function": {},
        "three_state": {},
    } for t in (2, 4, 6)},
    # The shared-capacitor (7,3) counter (ratioweight/counter73.py, cells/cnt73.spice): a block
    # of the leaf cells above and six capnet networks; no Liberty yet. 97 sites x 5 rows is the
    # least width at 5 rows that holds its leaves and capnets (pcells/cnt73.floorplan), and the
    # router joins every net there; 145 sites x 3 rows would be a smaller outline, not yet routed.
    "cnt73": {
        "pcell": "cnt73",
        "params": {"sites": "97", "rows": "5"},
        "ports": {p: "INOUT" if p in ("VDD", "VSS") else "OUTPUT" if p.startswith("Y") else "INPUT"
                  for p in counter73.PORTS},
        "row": False,
        "function": {},
        "three_state": {},
        "liberty": False,
    },
}


def lookup(name: str) -> dict:
    """The catalogue entry of a library cell; a clear error for an unknown name."""
    try:
        return CELLS[name]
    except KeyError:
        known = ", ".join(sorted(CELLS))
        raise KeyError(f"unknown cell '{name}'; the catalogue has: {known}") from None


def main(argv=None) -> int:
    """Print the catalogue's cell names, one a line (for the Makefile); --row: the row cells,
    --logic: the cells characterised into the Liberty, with Verilog models written from it."""
    args = sys.argv[1:] if argv is None else argv
    if args and args[0] == "--row":
        names = [n for n, e in CELLS.items() if e["row"]]
    elif args and args[0] == "--logic":
        names = [n for n, e in CELLS.items() if e["function"] and e.get("liberty", True)]
    else:
        names = list(CELLS)
    print("\n".join(sorted(names)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
