import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("velspur_*.sv"))
BENCHES = ["tb_reset", "tb_pipeline", "tb_loopfilter", "tb_dpd", "tb_regs", "tb_freqcount", "tb_lockdetect",
           "tb_bandsearch", "tb_sequencer"]
# behavioural dco, divider, dtc and detector for the closed-loop benches
MODELS = [ROOT / "tests" / "rtl" / "loop_model.sv"]
FAILURE = re.compile(r"\b(FAIL|FATAL|ERROR)\b|error:")


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on the PATH"
    return path


def test_every_bench_is_listed():
    found = sorted(path.stem for path in (ROOT / "tests" / "rtl").glob("tb_*.sv"))
    assert found == sorted(BENCHES)
    assert RTL, "no RTL found"


@pytest.mark.parametrize("bench", BENCHES)
def test_bench(bench, tmp_path):
    image = tmp_path / f"{bench}.vvp"
    source = ROOT / "tests" / "rtl" / f"{bench}.sv"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-I", str(ROOT / "tests" / "rtl"), "-s", bench, "-o", str(image), *map(str, RTL),
         *map(str, MODELS), str(source)],
        capture_output=True, text=True, timeout=300,
    )
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run(
        [tool("vvp"), "-n", str(image)],
        capture_output=True, text=True, timeout=900, cwd=tmp_path,
    )
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    failures = [line for line in output.splitlines() if FAILURE.search(line)]
    assert not failures, "\n".join(failures)
    assert f"PASS {bench}" in output, output


def test_synthesis(tmp_path):
    environment = dict(os.environ, TMPDIR="/tmp", TERM="xterm")
    script = "read_slang {}; synth -top velspur_logic; check -assert".format(" ".join(map(str, RTL)))
    result = subprocess.run(
        [tool("yosys"), "-q", "-p", script],
        capture_output=True, text=True, timeout=900, cwd=tmp_path, env=environment,
    )
    assert result.returncode == 0, result.stdout + result.stderr
