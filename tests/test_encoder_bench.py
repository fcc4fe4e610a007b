# ----------------------------------------------------------------
# test_encoder_bench.py
# Figures and void runs of the encoder bench
# ----------------------------------------------------------------

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
SCRIPT = ROOT / "benches/encoder.py"

specification = importlib.util.spec_from_file_location("encoder_bench", SCRIPT)
encoder = importlib.util.module_from_spec(specification)
specification.loader.exec_module(encoder)


def bench(folder, *options):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), *options],
                          capture_output=True, text=True, env=environment)


def figures(stdout):
    return [line for line in stdout.splitlines() if " = " in line]


# ---------------------------------------------------------------- output check

def test_a_counted_failure_is_read():
    output = (CASES / "encoder_one_failure.log").read_text()
    assert encoder.read_figure("encoder_tb", output, "failures", "checks made") == 1


@pytest.mark.parametrize("case", ["encoder_twice.log", "encoder_no_checks.log", "encoder_fatal.log",
                                  "encoder_no_finish.log"])
def test_a_garbled_output_is_void(case):
    output = (CASES / case).read_text()
    with pytest.raises(encoder.BenchError):
        encoder.read_figure("encoder_tb", output, "failures", "checks made")


# ---------------------------------------------------------------- whole runs

def test_the_clean_encoder_passes(tmp_path):
    result = bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)[-2:] == ["failures = 0", "unknown_outputs = 0"]


def test_the_planted_fault_fails(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "copy/rtl")
    with open(ROOT / "tests/faults/encoder_b1_term.patch") as patch:
        subprocess.run(["patch", "-p1", "-s"], cwd=tmp_path / "copy", stdin=patch, check=True)
    result = bench(tmp_path / "run", "--rtl", str(tmp_path / "copy/rtl/fogtiq_encoder.sv"))
    assert result.returncode == 0, result.stderr
    failures = figures(result.stdout)[-2]
    assert failures.startswith("failures = ") and int(failures.split(" = ")[1]) > 0


def test_a_table_given_is_used(tmp_path):
    result = bench(tmp_path, "--table", str(CASES / "encoder_table.params"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)[-2:] == ["failures = 0", "unknown_outputs = 0"]
    assert not (tmp_path / "fogtiq_model.params").exists()


def test_a_synchronous_reset_leaves_unknown_outputs(tmp_path):
    source = (ROOT / "rtl/fogtiq_encoder.sv").read_text()
    synchronous = source.replace("@(negedge clk or negedge clear_n)", "@(negedge clk)")
    assert synchronous != source
    (tmp_path / "fogtiq_encoder.sv").write_text(synchronous)
    result = bench(tmp_path / "run", "--rtl", str(tmp_path / "fogtiq_encoder.sv"))
    assert result.returncode == 0, result.stderr
    unknown = figures(result.stdout)[-1]
    assert unknown.startswith("unknown_outputs = ") and int(unknown.split(" = ")[1]) > 0


@pytest.mark.parametrize("options", [
    ["--encoder-tb", str(CASES / "encoder_syntax_tb.sv")],
    ["--encoder-tb", str(CASES / "encoder_no_finish_tb.sv"), "--table", str(CASES / "encoder_table.params")],
    ["--table", str(CASES / "missing.params")],
])
def test_a_broken_run_fails_without_figures(tmp_path, options):
    result = bench(tmp_path, *options)
    assert result.returncode != 0
    assert figures(result.stdout) == []
