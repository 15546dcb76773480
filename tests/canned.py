# ============================================================================
#  canned.py   batch executor of made-up outcomes
# ============================================================================

from concurrent.futures import Future

from cutmargin.runner import BASE_SEED, Outcome

# Figures each bench's measurement gives
FIGURES = {"hsnm":   ("upper_left_mv", "lower_right_mv", "snm_mv"),
           "rsnm":   ("upper_left_mv", "lower_right_mv", "snm_mv"),
           "ncurve": ("svnm_mv", "sinm_ua", "wtv_mv", "wti_ua"),
           "wtrip":  ("wtp_mv",),
           "drv":    ("drv_mv", "drv_snm_mv"),
           "iread":  ("iread_bl_ua", "iread_blb_ua", "iread_ua"),
           "leak":   ("leak_pa", "leak_bl_pa", "leak_blb_pa")}


def figures(key, seed):
    """Figures of a job, the same for each seed and unequal between seeds."""
    sample = 0 if seed is None else seed - BASE_SEED
    return {name: 300.0 + 7.0 * (sample % 5) + index for index, name in enumerate(FIGURES[key.split("/")[0]])}


class Canned:
    """Answers each session with made-up figures in place of ngspice; the seeds in failing fail."""

    def __init__(self, failing=()):
        self.failing = set(failing)

    def submit(self, function, session, base):
        future = Future()
        future.set_result([Outcome(job.key, error=f"sample {job.seed} failed on purpose")
                           if job.seed in self.failing else Outcome(job.key, figures=figures(job.key, job.seed))
                           for job in session.jobs])
        return future
