"""Training on the model: the real pufir_logic in Icarus under cocotb, with a FrontEnd on its inputs."""

import copy
import pickle
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from pufir import deck
from pufir.spice import ROOT

SOURCES = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tests" / "logic" / "pufir_tb.sv"]
TOP = "pufir_tb"
MAX_WORDS = 40000


@dataclass
class TrainResult:
    codes: deck.Codes
    status: str
    word_cycles: int
    trace: list = field(default_factory=list)
    details: dict = field(default_factory=dict)


def simulate(test, job, name="job"):
    """Runs one cocotb test of pufir.logic_sim on the RTL and returns the result it wrote."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    # each run builds in its own folder: it takes a second, and runs at several corners may overlap
    with tempfile.TemporaryDirectory(prefix=f"pufir_{name}_") as folder:
        directory = Path(folder) / "sim_build"
        runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=directory, timescale=("1ps", "1ps"),
                     always=True, build_args=["-g2012"], log_file=Path(folder) / "build.log")
        job_path = Path(folder) / "job.pickle"
        result_path = Path(folder) / "result.pickle"
        with open(job_path, "wb") as out:
            pickle.dump(job, out)
        # the runner hands its own sys.path to the simulator's Python, which starts in the test folder
        if str(ROOT) not in sys.path:
            sys.path.insert(0, str(ROOT))
        runner.test(test_module="pufir.logic_sim", hdl_toplevel=TOP, testcase=test, seed=job.get("seed", 1),
                    build_dir=directory, test_dir=folder, log_file=Path(folder) / "sim.log",
                    extra_env={"PUFIR_JOB": str(job_path), "PUFIR_RESULT": str(result_path)})
        if not result_path.exists():
            log = (Path(folder) / "sim.log").read_text(errors="replace")[-3000:]
            raise RuntimeError(f"logic simulation {test} wrote no result:\n{log}")
        with open(result_path, "rb") as source:
            return pickle.load(source)


def train(front_end, start=None, seed=1, registers=None, skip_cal=False, skip_search=False, max_words=MAX_WORDS,
          watch_level=False):
    """Trains the logic on the front end (PRBS7 at its inputs) and returns the codes read from the
    registers when training ended, with the sequencer's status."""
    model = copy.copy(front_end)
    model.seed = seed
    model.__post_init__()
    job = dict(front_end=model, start=start, seed=seed, registers=registers or {}, skip_cal=skip_cal,
               skip_search=skip_search, max_words=max_words, watch_level=watch_level)
    result = simulate("train_job", job, "train")
    details = {key: value for key, value in result.items() if key not in ("codes", "status", "word_cycles", "trace")}
    return TrainResult(codes=result["codes"], status=result["status"], word_cycles=result["word_cycles"],
                       trace=result["trace"], details=details)
