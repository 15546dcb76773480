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


def numbered(job, instance):
    """Seed that a sample of a bank would have if each sample had a seed of its own."""
    return BASE_SEED + (job.seed - BASE_SEED) * job.samples + instance if job.instances else job.seed


class Canned:
    """Answers each session with made-up figures in place of ngspice; the samples numbered in failing fail."""

    def __init__(self, failing=()):
        self.failing = set(failing)

    def submit(self, function, session, base):
        future = Future()
        outcomes = []
        for job in session.jobs:
            for instance in range(job.samples):
                number = None if job.seed is None else numbered(job, instance)
                outcome = Outcome(job.sample_key(instance), seed=job.seed, instance=instance, instances=job.instances)
                if number in self.failing:
                    outcome.error = f"sample {number} failed on purpose"
                else:
                    outcome.figures = figures(job.key, number)
                outcomes.append(outcome)
        future.set_result(outcomes)
        return future
