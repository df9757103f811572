from .errors import MeasError
from .sparams import b1, read_s2p, rollett_k, s21_db, s21_spread, s_at, sparam_figures
from .tran import mean_over, read_wrdata, resample_cycles, tone, tone_power_dbm, tran_figures
from .ring import damped_modes, highpass, rf_rings, ring_figures, slowest_ring
from .raw import read_raw
from .hog import hog_figures
from .hold import hold_figures, sliding_means
