"""Loop model"""

from .design import (agreement_pct, centring_code, choose_filter, choose_values, figures, fll_current,
                     fll_settle_worst, fractional_lock, gain_table, lock_points, step_response)
from .jitter import jitter, plot_phase_noise
from .loop import SamplingLoopGain, loop_figures
from .params import ModelInputError, check_params, load_params, schema_text
from .plant import Plant
