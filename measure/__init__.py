from .benches import BENCHES, run
from .data import MeasureError
