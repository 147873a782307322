"""One module a cell family; each declares its PCell for the library "ratioweight"."""

from .capnet import Capnet
from .mux import Mux2
from .sttl_sense import SttlSense
from .tristate import Ebufn

PCELLS = {"mux2": Mux2, "ebufn": Ebufn, "capnet": Capnet, "sttl_sense": SttlSense}
