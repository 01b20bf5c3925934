from .loop import (LoopParams, bandwidth_hz, bandwidth_mhz, closed_loop, design_gains,
                   error_transfer, mash11, open_loop, peaking_db, prediction, simulate,
                   step_response_ps, transfer_step_ps)
