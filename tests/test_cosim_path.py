"""d_cosim from a run folder whose path holds capital letters, as the top bench passes its image."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
HELPER = ROOT / "benches" / "top" / "cosim.sh"
INVERTER = ROOT / "tests" / "cases" / "cosim_inverter.sv"

# the inverter's input rises at 10 ns; out is read at 5 ns and at 18 ns
DECK = """* inverter through d_cosim
vin in 0 pwl(0 0 10n 0 10.1n 1.8)
.model to_logic adc_bridge in_low=0.9 in_high=0.9
.model from_logic dac_bridge out_low=0 out_high=1.8
ain [in] [d_in] to_logic
ainv [d_in] [d_out] inverter
aout [d_out] [out] from_logic
rload out 0 1meg
{model}
.control
set num_threads=1
tran 0.1n 20n
meas tran early find v(out) at=5n
meas tran late find v(out) at=18n
.endc
.end
"""

def helper(*words, cwd):
    script = f'source "{HELPER}"; ' + " ".join(f'"{word}"' for word in words)
    return subprocess.run(["bash", "-c", script], cwd=cwd, capture_output=True, text=True)


@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "RunWithCapitals" / "TopBench"
    folder.mkdir(parents=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "inverter.vvp"), str(INVERTER)], check=True)
    return folder


def simulate(folder, model):
    (folder / "deck.sp").write_text(DECK.format(model=model))
    log = folder / "deck.log"
    with open(log, "w") as handle:
        try:
            subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=handle,
                           stderr=subprocess.STDOUT, timeout=60)
        except subprocess.TimeoutExpired:
            # with its image lost, the co-simulation can also hang
            handle.write("\nngspice timed out\n")
    return log


def measured(log, name):
    for line in log.read_text().splitlines():
        words = line.split()
        if words[:2] == [name, "="]:
            return float(words[2])
    raise AssertionError(f"no {name} in {log}")


def test_bare_name_from_capitals(run_folder):
    model = helper("cosim_model", "inverter", "inverter.vvp", cwd=run_folder)
    assert model.returncode == 0, model.stderr
    log = simulate(run_folder, model.stdout.strip())
    check = helper("cosim_check", str(log), cwd=run_folder)
    assert check.returncode == 0, check.stderr
    assert measured(log, "early") == pytest.approx(1.8, abs=0.01)
    assert measured(log, "late") == pytest.approx(0.0, abs=0.01)


def test_absolute_path_under_capitals_is_caught(run_folder):
    image = run_folder / "inverter.vvp"
    log = simulate(run_folder, f'.model inverter d_cosim simulation="ivlng" sim_args=["{image}"]')
    check = helper("cosim_check", str(log), cwd=run_folder)
    assert check.returncode != 0
    assert "did not load its image" in check.stderr


@pytest.mark.parametrize("image", ["/tmp/inverter.vvp", "sub/inverter.vvp", "Inverter.vvp"])
def test_model_refuses_paths_and_capitals(run_folder, image):
    result = helper("cosim_model", "inverter", image, cwd=run_folder)
    assert result.returncode != 0
    assert "lower-case name" in result.stderr
