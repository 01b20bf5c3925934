from .loop import LoopParams, mash11, prediction, simulate, step_response_ps
from .transfer import (bandwidth_hz, bandwidth_mhz, closed_loop, design_gains, error_transfer,
                       fine_transfer, open_loop, peaking_db, transfer_step_ps)
