from model.fit import (TruncatedWaveform, check_waveform, fit_charge, fit_limiter, fit_multiplier,
                       fit_thresholds)
from model.harvester import (Harvester, LimiterParams, MultiplierParams, ThresholdParams, ideal_output,
                             load_params, read_match, save_params)
