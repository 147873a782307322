"""One module a cell family; each declares its PCell for the library "ratioweight"."""

from .capnet import Capnet
from .cnt73 import Cnt73
from .mux import Mux2
from .sttl_drv import SttlDrv
from .sttl_en import SttlEn
from .sttl_gate import SttlGate
from .sttl_phase import SttlPhase
from .sttl_sense import SttlSense
from .tristate import Ebufn

PCELLS = {"mux2": Mux2, "ebufn": Ebufn, "capnet": Capnet, "sttl_drv": SttlDrv, "sttl_en": SttlEn,
          "sttl_phase": SttlPhase, "sttl_sense": SttlSense, "sttl_gate": SttlGate, "cnt73": Cnt73}
