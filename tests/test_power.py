import numpy as np
import pytest

from sanderling import power
from sanderling.measure import MeasureError
from sanderling.waveform import WaveformError

SUPPLY = 1.2


def write_run(folder, currents, rc_on_at=power.TRACK_AT_S + 0.05e-9, gate_at=power.GATE_AT_S + 0.05e-9,
              clock_hz=800e6):
    """A run in which every block draws currents[block] = (before, after) A, switching at rc_on_at."""
    time = np.arange(0, power.HIGH_WINDOW_S[1] + 1e-12, 10e-12)
    columns = {"time": time,
               "v(clkout)": SUPPLY * (((time * clock_hz) % 1) < 0.5),
               "v(rc_on)": SUPPLY * (time > rc_on_at),
               "v(count_gate)": SUPPLY * (time > gate_at)}
    for block in power.BLOCKS:
        before, after = currents[block]
        columns[f"i(v{block})"] = -np.where(time < rc_on_at, before, after)
    names = list(columns)
    with open(folder / "power.dat", "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.column_stack([columns[name] for name in names]))


def currents(**changed):
    found = {block: (10e-6, 10e-6) for block in power.BLOCKS}
    found.update(changed)
    return found


def test_table_reads_each_block_in_each_state(tmp_path):
    write_run(tmp_path, currents(rcosc=(0.0, 25e-6), counter=(1e-6, 40e-6), ring=(100e-6, 100e-6)))
    low, high = power.table(tmp_path, SUPPLY)
    assert low["rcosc"] == pytest.approx(0.0, abs=1e-12)
    assert high["rcosc"] == pytest.approx(SUPPLY * 25e-6)
    assert low["counter"] == pytest.approx(SUPPLY * 1e-6)
    assert high["counter"] == pytest.approx(SUPPLY * 40e-6)
    assert low["ring"] == pytest.approx(SUPPLY * 100e-6)
    assert high["ring"] == pytest.approx(SUPPLY * 100e-6)


def test_table_keeps_blocks_apart_in_both_orders(tmp_path):
    write_run(tmp_path, currents(dac=(30e-6, 30e-6), mirror=(60e-6, 60e-6)))
    low, _ = power.table(tmp_path, SUPPLY)
    assert low["mirror"] == pytest.approx(2 * low["dac"])
    write_run(tmp_path, currents(dac=(60e-6, 60e-6), mirror=(30e-6, 30e-6)))
    low, _ = power.table(tmp_path, SUPPLY)
    assert low["dac"] == pytest.approx(2 * low["mirror"])


def test_table_rejects_controls_that_did_not_move(tmp_path):
    write_run(tmp_path, currents(), gate_at=1.0)
    with pytest.raises(MeasureError):
        power.table(tmp_path, SUPPLY)
    write_run(tmp_path, currents(), rc_on_at=power.TRACK_AT_S + 20e-9)
    with pytest.raises(MeasureError):
        power.table(tmp_path, SUPPLY)


def test_table_rejects_a_stopped_clock(tmp_path):
    write_run(tmp_path, currents(), clock_hz=10e6)
    with pytest.raises(MeasureError):
        power.table(tmp_path, SUPPLY)


def test_table_rejects_a_missing_or_garbled_run(tmp_path):
    with pytest.raises(WaveformError):
        power.table(tmp_path, SUPPLY)
    (tmp_path / "power.dat").write_text("time v(clkout)\n0 x\n")
    with pytest.raises(WaveformError):
        power.table(tmp_path, SUPPLY)


def test_deck_gives_every_block_its_supply_and_the_code():
    text = power.deck(37, 1.2, "h.spice", "n.spice")
    for block in power.BLOCKS:
        assert f"V{block.upper()} vdd_{block} 0 1.2" in text
    assert "VB0 s0 0 1.2" in text and "VB1 s1 0 0" in text and "VB5 s5 0 1.2" in text
    assert ".subckt sanderling_counter" in text
    assert "count_clk count_clr_n n11 n10 n9 n8 n7 n6 n5 n4 n3 n2 n1 sanderling_counter" in text
    assert ".subckt sanderling_counter VDD VSS GCLK CLR_N N11 N10 N9 N8 N7 N6 N5 N4 N3 N2 N1" in text
    with pytest.raises(ValueError):
        power.deck(64, 1.2, "h.spice", "n.spice")


def test_pulsed_power_weighs_the_two_states():
    # 11 us a millisecond of 0.723 mW over 0.566 mW adds 1.727 uW
    assert power.pulsed_power(0.566, 0.723, 11e-6) == pytest.approx(0.566 + 0.157 * 0.011)
    assert power.pulsed_power(0.566, 0.723, 1e-3) == pytest.approx(0.723)
    assert power.pulsed_power(0.5, 0.7, 2e-6, 4e-6) == pytest.approx(0.6)


def test_pulsed_power_refuses_bad_inputs():
    for low, high, pulse in ((0.6, 0.5, 11e-6), (-0.1, 0.7, 11e-6), (0.5, 0.7, 0.0), (0.5, 0.7, 2e-3)):
        with pytest.raises(ValueError):
            power.pulsed_power(low, high, pulse)
