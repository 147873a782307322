"""ratioweight-cells: KLayout PCells for IHP SG13G2.

Importing the package registers the KLayout library "ratioweight" with its PCells:

    import ratioweight
    ratioweight.create_cell(ly, "mux2", {"drive": "1"})

ratioweight.create_cell checks the parameters first (names, drawn choices, and a family's
own values such as capnet's weights): KLayout's own ly.create_cell turns an error in the
PCell into an empty cell and a printed ERROR line.
"""

LIBRARY = "ratioweight"


def register():
    """Register the PCell library "ratioweight" (once per process) and return it."""
    import klayout.db as db

    from .pcells import PCELLS

    existing = db.Library.library_by_name(LIBRARY)
    if existing is not None and getattr(existing, "_ratioweight", False):
        return existing

    class RatioweightLibrary(db.Library):
        _ratioweight = True

        def __init__(self):
            super().__init__()
            self.description = "ratioweight cells for IHP SG13G2"
            self.layout().dbu = 0.001
            for name, cls in PCELLS.items():
                self.layout().register_pcell(name, cls())
            self.register(LIBRARY)

    return RatioweightLibrary()


def create_cell(layout, pcell: str, params: dict):
    """The variant of PCELL with PARAMS (strings) in LAYOUT; a ValueError for an unknown PCell,
    an unknown parameter, a value outside its declared choices or one that the family's
    validate() refuses, before KLayout draws."""
    declaration = register().layout().pcell_declaration(pcell)
    if declaration is None:
        names = ", ".join(sorted(register().layout().pcell_names()))
        raise ValueError(f"unknown PCell '{pcell}' in {LIBRARY}; PCells: {names}")
    declared = {p.name: p for p in declaration.get_parameters()}
    for name, value in params.items():
        if name not in declared:
            known = ", ".join(declared)
            raise ValueError(f"{pcell}: unknown parameter '{name}'; parameters: {known}")
        choices = declared[name].choice_values()
        if choices and value not in choices:
            allowed = ", ".join(str(c) for c in choices)
            raise ValueError(f"{pcell}: {name} {value!r} is not drawn; {name}s: {allowed}")
    validate = getattr(declaration, "validate", None)
    if validate is not None:       # a family's own check of free values (capnet's weights)
        validate({**{n: p.default for n, p in declared.items()}, **params})
    return layout.create_cell(pcell, LIBRARY, params)


_library = register()
