"""ratioweight-cells: KLayout PCells for IHP SG13G2.

Importing the package registers the KLayout library "ratioweight" with its PCells:

    import ratioweight
    ly.create_cell("mux2", "ratioweight", {"drive": "1"})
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


_library = register()
