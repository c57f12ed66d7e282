# ==============================================================================
# test_shield_caps.py          capacitance sums of the mirror gate nets
# ==============================================================================

import importlib.util
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

SCRIPT = ROOT / "studies" / "shield_caps.py"
LOADER = importlib.util.spec_from_file_location("shield_caps", SCRIPT)
shield_caps = importlib.util.module_from_spec(LOADER)
LOADER.loader.exec_module(shield_caps)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True, timeout=60)


def test_sums_take_every_fragment_and_both_rails():
    table = shield_caps.sums(CASES / "extracted_shielded.spice")
    assert table["pb"]["vss"] == pytest.approx(29.5)
    assert table["pb"]["vdd"] == pytest.approx(400.0)
    assert (table["pbc"]["vss"], table["pbc"]["vdd"]) == pytest.approx((10.0, 10.0))
    assert table["pcc"]["vss"] == pytest.approx(7.0)


def test_coupling_between_two_gate_nets_counts_for_neither_rail():
    table = shield_caps.sums(CASES / "extracted_shielded.spice")
    assert (table["pc"]["vss"], table["pc"]["vdd"], table["pc"]["signal"]) == pytest.approx((12.0, 40.0, 0.0))


def test_a_signal_net_counts_and_a_follower_does_not():
    table = shield_caps.sums(CASES / "extracted_shielded.spice")
    assert table["pbc"]["signal"] == pytest.approx(1.0)
    assert table["pbc"]["by_net"] == pytest.approx({"pbcx": 1.0})
    assert shield_caps.grounded(table["pbc"]) == pytest.approx(11.0)
    table = shield_caps.sums(CASES / "extracted_shielded.spice", followers=("pbcx",))
    assert table["pbc"]["signal"] == 0.0


def test_a_net_under_the_limit_passes():
    done = run(CASES / "extracted_shielded.spice")
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1] == "limit 50 fF to vss and signal nets: PASS"
    assert "pb" in done.stdout and "29.5" in done.stdout


def test_a_net_just_past_the_limit_fails():
    done = run(CASES / "extracted_over.spice")
    assert done.returncode == 1, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1] == "limit 50 fF to vss and signal nets: FAIL (pb)"
    assert "50.0" in done.stdout


@pytest.mark.parametrize("signal, passes", [("20.52f", False), ("20.48f", True)])
def test_vss_and_signal_nets_add_up_against_the_limit(tmp_path, signal, passes):
    # pb has 29.5 fF to vss, so 20.52 fF to n6 puts it just past 50 fF
    text = (CASES / "extracted_shielded.spice").read_text()
    text = text.replace(".ends", f"C90 pb__a_10_20t3 n6__a_3_3t1 {signal}\nC91 pb x1 30f\n.ends")
    path = tmp_path / "coupled.spice"
    path.write_text(text)
    table = shield_caps.sums(path)
    assert table["pb"]["vss"] == pytest.approx(29.5)
    assert table["pb"]["by_net"] == pytest.approx({"n6": float(signal[:-1])})
    done = run(path)
    assert done.returncode == (0 if passes else 1), done.stdout + done.stderr
    verdict = "PASS" if passes else "FAIL (pb)"
    assert done.stdout.splitlines()[-1] == f"limit 50 fF to vss and signal nets: {verdict}"
    row = next(line for line in done.stdout.splitlines() if line.startswith("pb "))
    assert row.split()[1:4] == ["29.5", "20.5", "50.0"]


def test_a_missing_file_is_an_error(tmp_path):
    done = run(tmp_path / "absent.spice")
    assert done.returncode == 2
    assert "absent.spice" in done.stderr and "can't be read" in done.stderr


@pytest.mark.parametrize("line", ["C99 pb vss", "C99 pb vss 1z", "L1 pb vss 1n", ".include models.lib"])
def test_an_unread_line_is_an_error(tmp_path, line):
    text = (CASES / "extracted_shielded.spice").read_text().replace(".ends", f"{line}\n.ends")
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    done = run(path)
    assert done.returncode == 2
    assert f"{path}:" in done.stderr


def test_a_net_with_no_capacitor_is_an_error():
    done = run(CASES / "extracted_shielded.spice", "--nets", "pb,pbx")
    assert done.returncode == 2
    assert "no capacitor on net pbx" in done.stderr
