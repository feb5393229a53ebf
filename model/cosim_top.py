import cocotb

from model import cosim, jobs


@cocotb.test()
async def model_jobs(dut):
    results = []
    for job in cosim.load_jobs():
        logic = cosim.RtlLogic(dut)
        results.append(await jobs.execute(job, logic))
    cosim.save_results(results)
