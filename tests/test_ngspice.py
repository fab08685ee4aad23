import numpy as np
import pytest

from yoring.characterise import ngspice
from yoring.characterise.ngspice import SimulationError

from conftest import ROOT

CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdut a x vdd vss dly_inv2_1",
    "  fatal error in ngspice, exit(1)",
    "doAnalyses: TRAN:  Timestep too small; time = 5e-13, timestep = 1.25e-24: trouble with node \"b\"",
    "Warning: singular matrix:  check node b",
    "iteration limit reached",
    "tran simulation(s) aborted",
])
def test_a_fault_in_the_log_fails_the_run(line, tmp_path):
    with pytest.raises(SimulationError, match="ngspice failed"):
        ngspice.check_log(f"Circuit: * deck\n{line}\nngspice-45 done\n", 0, tmp_path)


@pytest.mark.parametrize("line", ["Note: no error estimate for this step", "Warning: vector x is not plotted",
                                  "Reducing trtol to 1 for xspice 'A' devices"])
def test_a_clean_log_passes(line, tmp_path):
    ngspice.check_log(f"Circuit: * deck\n{line}\nngspice-45 done\n", 0, tmp_path)


def test_a_bad_exit_code_fails_a_clean_log(tmp_path):
    with pytest.raises(SimulationError, match="exit code 1"):
        ngspice.check_log("ngspice-45 done\n", 1, tmp_path)


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_wrdata_by_name(tmp_path):
    waves = ngspice.read_wrdata(write(tmp_path, " time v(a) i(vVDD)\n 0 0 1e-9\n 1e-9 1.2 2e-9\n"))
    assert list(waves) == ["time", "v(a)", "i(vvdd)"]
    assert np.allclose(waves["v(a)"], [0, 1.2])


@pytest.mark.parametrize("text, match", [
    ("", "no names"),
    (" time v(a)\n", "no data"),
    (" time v(a)\n 0 0\n 1e-9 1.2 5\n", "wave.txt: "),
    (" time v(a)\n 0 0 7\n 1e-9 1.2 5\n", "3 columns for names"),
    (" time v(a)\n 0 zero\n", "wave.txt"),
    (" time v(a)\n 0 nan\n", "not finite"),
])
def test_garbled_wrdata(tmp_path, text, match):
    with pytest.raises(SimulationError, match=match):
        ngspice.read_wrdata(write(tmp_path, text))


def test_missing_wrdata(tmp_path):
    with pytest.raises(SimulationError, match="wrote no"):
        ngspice.read_wrdata(tmp_path / "wave.txt")


def test_a_collapsing_step_ends_the_run_by_ngspice_own_count(tmp_path, pdk_root):
    deck = (CASES / "collapsing_step.sp").read_text()
    with pytest.raises(SimulationError, match="(?i)timestep too small"):
        ngspice.run(tmp_path / "run", deck, CASES / "collapsing_step.sp", pdk_root / "ihp-sg13g2", "ihp-sg13g2")
