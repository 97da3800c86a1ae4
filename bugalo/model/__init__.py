from .figures import (bandwidth_mhz, jitter_transfer, kp_step_ps, lock_us, noise_figures, ramp, ramp_figures, rj_ps,
                      step_settling)
from .loop import Stepper, simulate
from .noise import NoiseSources
from .parameters import Parameters
