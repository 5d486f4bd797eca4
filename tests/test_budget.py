import importlib.util
import math
from pathlib import Path

import pytest

from phasor.model import TONE, Stage
from phasor.model_runs import model_card
from phasor.noise import BOLTZMANN, SOURCE_KELVIN

SPEC = importlib.util.spec_from_file_location("budget", Path(__file__).resolve().parents[1] / "doc" / "budget.py")
budget = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(budget)

STAGES = ("q1", "q3", "q4", "vga_i_ce", "vga_q_ce", "buffer_input", "buffer_cascode")


def noise_print(path, excess, shares):
    """A one-point .noise print whose devices carry the given shares of the output noise power."""
    total = 1e-8
    lines = [
        "frequency = 7.9e+10",
        f"inoise_spectrum = {math.sqrt(excess * 4 * BOLTZMANN * SOURCE_KELVIN * 50):.10e}",
        f"onoise_spectrum = {total:.10e}",
    ]
    for device, share in shares.items():
        lines.append(f"onoise_{device} = {math.sqrt(share) * total:.10e}")
        lines.append(f"onoise_{device}_ic = {math.sqrt(share / 2) * total:.10e}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def compression_log(path, peaks, drop=0.5):
    lines = [f"peak_ratio_{stage}_state_{state} = {value}" for (stage, state), value in peaks.items()]
    lines += [f"gain_drop_db = {drop}", "note: state 0 highest VCE 1.2 V at xdut.xiq.xcore.xq3"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def even_peaks(value=0.5):
    return {(stage, state): value for stage in STAGES for state in (0, 2)}


SHARES = {
    "q.xdut.xiq.xcore.xq1.qnpn13g2": 0.5,
    "n.xdut.xvga_i.xgm.xrdegeneration_a.nr1": 0.2,
    "q.xdut.xvga_q.xgm.xqa1.qnpn13g2": 0.1,
    "q.xdut.xcombiner.xbuffer.xq1.qnpn13g2": 0.2,
}


def test_block_parts_add_up_to_the_known_excess_noise_factor(tmp_path):
    excess, parts = budget.noise_budget(noise_print(tmp_path / "noise_state_0", 3.0, SHARES))
    assert excess == pytest.approx(3.0)
    assert parts["iqgen"] == pytest.approx(1.5)
    assert parts["vga"] == pytest.approx(0.9)
    assert parts["output"] == pytest.approx(0.6)
    assert sum(parts.values()) == pytest.approx(excess)


def test_bench_devices_count_apart_from_the_blocks(tmp_path):
    shares = dict(SHARES, **{"q.xdut.xiq.xcore.xq1.qnpn13g2": 0.4, "n.xdrive_i0.xn1.nsg13_lv_nmos": 0.1})
    _, parts = budget.noise_budget(noise_print(tmp_path / "noise_state_0", 2.0, shares))
    assert parts["fixture"] == pytest.approx(0.2)


def test_device_of_the_chain_in_no_block_fails(tmp_path):
    shares = dict(SHARES, **{"q.xdut.xiq.xcore.xq1.qnpn13g2": 0.4, "q.xdut.xother.xq1.qnpn13g2": 0.1})
    with pytest.raises(budget.BudgetError, match="no known block"):
        budget.noise_budget(noise_print(tmp_path / "noise_state_0", 2.0, shares))


def test_shares_that_do_not_add_up_fail(tmp_path):
    shares = dict(SHARES, **{"q.xdut.xiq.xcore.xq1.qnpn13g2": 0.3})
    with pytest.raises(budget.BudgetError, match="add up"):
        budget.noise_budget(noise_print(tmp_path / "noise_state_0", 2.0, shares))


def test_missing_noise_print_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.noise_budget(tmp_path / "noise_state_0")


@pytest.mark.parametrize("values", [[0.4, 0.9, 0.6], [0.6, 0.9, 0.4], [0.9, 0.6, 0.4]])
def test_worst_is_the_highest_or_lowest_in_any_order(values):
    assert budget.worst(values) == 0.9
    assert budget.worst(values, highest=False) == 0.4


def test_worst_of_nothing_fails():
    with pytest.raises(budget.BudgetError):
        budget.worst([])


@pytest.mark.parametrize("states", [(0, 2), (2, 0)])
def test_highest_peak_of_a_block_over_stages_and_states(tmp_path, states):
    peaks = even_peaks()
    peaks[("vga_q_ce", states[0])] = 0.81
    peaks[("vga_i_ce", states[1])] = 0.74
    drop, result = budget.compression_budget(compression_log(tmp_path / "post.log", peaks, drop=0.66))
    assert drop == 0.66
    assert result["vga"] == (0.81, "vga_q_ce")
    assert result["iqgen"] == (0.5, "q4")


def test_missing_stage_fails(tmp_path):
    peaks = {key: value for key, value in even_peaks().items() if key[0] != "buffer_cascode"}
    with pytest.raises(budget.BudgetError, match="buffer_cascode"):
        budget.compression_budget(compression_log(tmp_path / "post.log", peaks))


@pytest.mark.parametrize("text", ["x", "nan", "inf", ""])
def test_garbled_figure_fails(tmp_path, text):
    path = compression_log(tmp_path / "post.log", even_peaks())
    path.write_text(path.read_text().replace("gain_drop_db = 0.5", f"gain_drop_db = {text}"))
    with pytest.raises(budget.BudgetError):
        budget.compression_budget(path)


def test_missing_drop_fails(tmp_path):
    path = compression_log(tmp_path / "post.log", even_peaks())
    path.write_text(path.read_text().replace("gain_drop_db = 0.5\n", ""))
    with pytest.raises(budget.BudgetError, match="gain_drop_db"):
        budget.compression_budget(path)


def model_folder(folder, corner):
    """A fitted model of the chain whose buffer alone compresses, and its bench's figures."""
    stages = {key: Stage(gain=1.0, centre=TONE, q=3.0, allpass=0.0, knee=1e6) for key in ("iq_i", "iq_q", "vga_i", "vga_q")}
    stages["buffer"] = Stage(gain=2.0, centre=TONE, q=3.0, allpass=0.0, knee=0.5)
    weights = {side: {"levels": [0.4, 0.8], "fine": [0.2, 0.6], "crossed": 1.0} for side in "iq"}
    weights["odd"] = 1.0
    run = folder / "spec" / "model" / corner
    run.mkdir(parents=True)
    (run / "phasor_card.spice").write_text(model_card(stages, weights))
    (run / "command.log").write_text("note: fitted\nmodel_p1db_state_0_dbm = -8.1\np1db_avg_79_dbm = -8.4\n")
    return folder


def chain_folders(tmp_path, corner, gains):
    chain, compression = tmp_path / "chain", tmp_path / "compression"
    log = chain / "spec" / "budget" / corner / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("".join(f"{name} = {value}\n" for name, value in gains.items()))
    noise_print(chain / "spec" / "noise" / corner / "noise_state_0", 3.0, SHARES)
    (chain / "spec" / "noise" / corner / "post.log").write_text("nf_avg_79_db = 6.5\n")
    model_folder(tmp_path / "model", corner)
    folder = compression / "spec" / "compression" / corner
    compression_log(folder / "post.log", even_peaks())
    devices = [name for names in budget.INPUTS.values() for name in names] + ["xdut.xiq.xcore.xq3"]
    # each VGA side is two units that share its current
    rows = [f"{name} 1.2 0.6 {-0.001 if '.xgm.' in name else -0.002}" for name in devices]
    (folder / "compression_0_swing").write_text("\n".join([f"bipolars = {len(rows)}"] + rows) + "\n")
    return chain, compression


def test_corner_reads_gains_that_add_up_to_the_chain(tmp_path):
    gains = {"gain_iqgen_db": 4.0, "gain_vga_db": -4.0, "gain_output_db": 3.0, "gain_chain_db": 3.0}
    chain, compression = chain_folders(tmp_path, "tt", gains)
    result = budget.corner_budget(chain, compression, tmp_path / "model", "tt")
    assert result["gain"] == {"iqgen": 4.0, "vga": -4.0, "output": 3.0, "chain": 3.0}
    assert result["excess"] == pytest.approx(3.0)
    text = budget.tables({"tt": result})
    assert result["currents"] == {"iqgen": pytest.approx(0.004), "vga": pytest.approx(0.008), "output": pytest.approx(0.004)}
    assert "+4.0" in text["gain"] and "6.0" in text["noise"] and "0.50" in text["compression"] and "8.00" in text["compression"]


def test_gains_that_do_not_add_up_fail(tmp_path):
    gains = {"gain_iqgen_db": 4.0, "gain_vga_db": -4.0, "gain_output_db": 3.0, "gain_chain_db": 2.0}
    chain, compression = chain_folders(tmp_path, "tt", gains)
    with pytest.raises(budget.BudgetError, match="add up"):
        budget.corner_budget(chain, compression, tmp_path / "model", "tt")


def test_missing_corner_fails(tmp_path):
    gains = {"gain_iqgen_db": 4.0, "gain_vga_db": -4.0, "gain_output_db": 3.0, "gain_chain_db": 3.0}
    chain, compression = chain_folders(tmp_path, "tt", gains)
    with pytest.raises(budget.BudgetError, match="missing"):
        budget.corner_budget(chain, compression, tmp_path / "model", "ss_hot")


def test_swing_file_without_an_input_device_fails(tmp_path):
    gains = {"gain_iqgen_db": 4.0, "gain_vga_db": -4.0, "gain_output_db": 3.0, "gain_chain_db": 3.0}
    chain, compression = chain_folders(tmp_path, "tt", gains)
    path = compression / "spec" / "compression" / "tt" / "compression_0_swing"
    rows = [line for line in path.read_text().splitlines()[1:] if not line.startswith("xdut.xvga_q.xgm.xqb2 ")]
    path.write_text("\n".join([f"bipolars = {len(rows)}"] + rows) + "\n")
    with pytest.raises(budget.BudgetError, match="xvga_q.xgm.xqb2"):
        budget.corner_budget(chain, compression, tmp_path / "model", "tt")


def test_corner_dynamic_range_from_the_noise_parts_and_the_model(tmp_path):
    gains = {"gain_iqgen_db": 4.0, "gain_vga_db": -4.0, "gain_output_db": 3.0, "gain_chain_db": 3.0}
    chain, compression = chain_folders(tmp_path, "tt", gains)
    result = budget.corner_budget(chain, compression, tmp_path / "model", "tt")["range"]
    # only the buffer compresses, so the bound is the output block's own range: n = 0.6, p from its knee
    p_output = result["compression"]["output"]
    assert result["compression"]["iqgen"] < 1e-6 * p_output
    assert result["bound"] == pytest.approx(174 - 10 * math.log10(0.6 * p_output), abs=0.05)
    assert result["rows"] == pytest.approx(-8.4 + 174 - 10 * math.log10(10 ** 0.65 - 1))
    assert result["model_p1db_dbm"] == -8.1
    text = budget.tables({"tt": budget.corner_budget(chain, compression, tmp_path / "model", "tt")})["dynamic range"]
    assert "DR bound" in text and "short of 148.2" in text


def test_missing_model_card_fails(tmp_path):
    gains = {"gain_iqgen_db": 4.0, "gain_vga_db": -4.0, "gain_output_db": 3.0, "gain_chain_db": 3.0}
    chain, compression = chain_folders(tmp_path, "tt", gains)
    (tmp_path / "model" / "spec" / "model" / "tt" / "phasor_card.spice").unlink()
    with pytest.raises(budget.BudgetError, match="missing"):
        budget.corner_budget(chain, compression, tmp_path / "model", "tt")


@pytest.mark.parametrize("log", ["p1db_avg_79_dbm = -8.4\n", "model_p1db_state_0_dbm = -8.1\np1db_avg_79_dbm = x\n"])
def test_missing_or_garbled_model_figure_fails(tmp_path, log):
    gains = {"gain_iqgen_db": 4.0, "gain_vga_db": -4.0, "gain_output_db": 3.0, "gain_chain_db": 3.0}
    chain, compression = chain_folders(tmp_path, "tt", gains)
    (tmp_path / "model" / "spec" / "model" / "tt" / "command.log").write_text(log)
    with pytest.raises(budget.BudgetError):
        budget.corner_budget(chain, compression, tmp_path / "model", "tt")


def test_missing_noise_average_fails(tmp_path):
    gains = {"gain_iqgen_db": 4.0, "gain_vga_db": -4.0, "gain_output_db": 3.0, "gain_chain_db": 3.0}
    chain, compression = chain_folders(tmp_path, "tt", gains)
    (chain / "spec" / "noise" / "tt" / "post.log").write_text("nf_worst_79_db = 7.0\n")
    with pytest.raises(budget.BudgetError, match="nf_avg_79_db"):
        budget.corner_budget(chain, compression, tmp_path / "model", "tt")
