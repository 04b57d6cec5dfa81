# ----------------------------------------------------------------------------
# startup_mismatch.py    Start-up bench over mismatch samples
# ----------------------------------------------------------------------------

# Each sample runs both ramps of the start-up bench, about 30 s of ngspice, so
# `make startup-mismatch` runs this file by name and the plain pytest run does
# not collect it.

import os

import pytest

from cases import bench_inputs, startup_samples

JOBS  = int(os.environ.get("STARTUP_JOBS", "1"))
CASES = [(corner, seed) for corner, seeds in startup_samples.SAMPLES.items() for seed in seeds]


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory):
    folder = tmp_path_factory.mktemp("startup_mismatch")
    return startup_samples.run_samples(folder, bench_inputs.netlists(folder), workers=JOBS)


@pytest.mark.parametrize("ramp", ["fast", "slow"])
@pytest.mark.parametrize("corner, seed", CASES, ids=[f"{corner}-{seed}" for corner, seed in CASES])
def test_each_sample_starts_from_zero_state(outcomes, corner, seed, ramp):
    reason = startup_samples.verdict(outcomes[(corner, seed)], ramp, startup_samples.limit_us(ramp))
    assert not reason, f"{corner} seed {seed}: {reason}"
