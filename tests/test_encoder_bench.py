# ----------------------------------------------------------------
# test_encoder_bench.py
# Figures and void runs of the encoder bench
# ----------------------------------------------------------------

import importlib.util
import os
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


def test_a_further_count_is_read_once():
    output = "releases made: 24\nrelease_failures = 3\nunknown_outputs = 0\n"
    assert encoder.read_count("reset_tb", output, "release_failures", "releases made") == 3


@pytest.mark.parametrize("output", [
    "releases made: 24\nunknown_outputs = 0\n",
    "releases made: 24\nrelease_failures = 0\nrelease_failures = 0\n",
    "releases made: 0\nrelease_failures = 0\n",
    "release_failures = 0\n",
    "releases made: 24\nrelease_failures = x\n",
])
def test_a_missing_or_garbled_count_is_void(output):
    with pytest.raises(encoder.BenchError):
        encoder.read_count("reset_tb", output, "release_failures", "releases made")


# ---------------------------------------------------------------- whole runs

def test_the_clean_encoder_passes(tmp_path):
    result = bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)[-3:] == ["release_failures = 0", "failures = 0", "unknown_outputs = 0"]


def test_en_straight_to_the_gate_and_the_clear_fails_the_release(tmp_path):
    source = (ROOT / "tb/fogtiq_reset_tb.sv").read_text()
    ungated = source.replace("assign clk_enc = clk | ~en_held;", "assign clk_enc = clk | ~en;")
    ungated = ungated.replace("assign en_enc  = en & en_ready;", "assign en_enc  = en;")
    assert ungated.count("~en;") == 1 and ungated.count("en_enc  = en;") == 1
    (tmp_path / "fogtiq_reset_tb.sv").write_text(ungated)
    result = bench(tmp_path / "run", "--reset-tb", str(tmp_path / "fogtiq_reset_tb.sv"))
    assert result.returncode == 0, result.stderr
    released = figures(result.stdout)[-3]
    assert released.startswith("release_failures = ") and int(released.split(" = ")[1]) > 0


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
