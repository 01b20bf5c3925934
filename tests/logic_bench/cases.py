import cocotb

import plant
from harness import Bench, results_folder

CASES = ["smoke"]


@cocotb.test()
async def smoke(dut):
    bench = Bench(dut, "smoke")
    await bench.start(20, 6554)
    await bench.run(100)
    bench.check("ran", True)
    bench.save(results_folder())
