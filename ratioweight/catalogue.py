"""Library cell name -> (PCell, parameters, ports, kind): the cells that make_cell.py builds."""

import sys

# name: PCell name in the library "ratioweight", its string parameters, the ports with
# their directions (schematic order: inputs, outputs, supplies), whether it is a row cell,
# and each output's Liberty function (with three_state: the Liberty condition under which
# that output is high impedance). Liberty and the Verilog models are written from these.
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
}


def lookup(name: str) -> dict:
    """The catalogue entry of a library cell; a clear error for an unknown name."""
    try:
        return CELLS[name]
    except KeyError:
        known = ", ".join(sorted(CELLS))
        raise KeyError(f"unknown cell '{name}'; the catalogue has: {known}") from None


def main(argv=None) -> int:
    """Print the catalogue's cell names, one a line (for the Makefile)."""
    args = sys.argv[1:] if argv is None else argv
    if args and args[0] == "--row":
        names = [n for n, e in CELLS.items() if e["row"]]
    else:
        names = list(CELLS)
    print("\n".join(sorted(names)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
