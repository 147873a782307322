"""The PCell declaration that every row-cell family shares: one string parameter "drive",
whose choices are the drives the family draws (its SITES), and a draw function."""

import klayout.db as db


class DriveFamily(db.PCellDeclarationHelper):
    """A cell family by drive strength; subclasses set FAMILY, SITES, DEFAULT and draw."""

    FAMILY = ""
    SITES: dict = {}
    DEFAULT = ""

    def __init__(self):
        super().__init__()
        self.param("drive", self.TypeString, "Drive strength", default=self.DEFAULT,
                   choices=[(f"x{d}", d) for d in self.SITES])

    def display_text_impl(self):
        return f"{self.FAMILY}_x{self.drive}"

    def produce_impl(self):
        type(self).draw(self.cell, str(self.drive))

    @staticmethod
    def draw(cell, drive):
        raise NotImplementedError
