from .figures import bandwidth_mhz, jitter_transfer, kp_step_ps, lock_us, ramp, ramp_figures, rj_ps, step_settling
from .loop import Stepper, simulate
from .parameters import Parameters
