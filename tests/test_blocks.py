import json

import pytest

from sanderling import blocks, calibrate, records
from sanderling.model import ModelError
from sanderling.trim import SimulationError

from test_model import power_law_model


def test_command_deck_takes_the_corner_and_the_circuit_files(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("Title line\n.include ../circuit/sanderling_clock.spice\nVDD vdd 0 {vdd}\n.end\n")
    text = blocks.command_deck(deck, "/run/header.spice", "/run/cells.spice").splitlines()
    assert text[:3] == ["Title line", ".include /run/header.spice", ".include /run/cells.spice"]
    body = "\n".join(text)
    assert ".subckt sanderling_clock" in body and "$ROOT" not in body
    assert str(blocks.ROOT / "build" / "sanderling_logic_cosim.so") in body
    assert body.rstrip().endswith(".end")


def test_command_deck_rejects_an_empty_deck(tmp_path):
    (tmp_path / "empty.sp").write_text("")
    with pytest.raises(SimulationError):
        blocks.command_deck(tmp_path / "empty.sp", "h", "n")


def test_command_deck_rejects_a_missing_include(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("Title line\n.include ../build/reduced/missing_stage.spice\n.end\n")
    with pytest.raises(SimulationError, match="no included file"):
        blocks.command_deck(deck, "h", "n")


def test_dac_deck_sets_each_code():
    text = blocks.dac_deck([0, 37], 1.2, "h.spice", "n.spice")
    points = text.split("op\n")
    # 37 = 100101
    assert "alter vb0 dc = 1.2" in points[1] and "alter vb1 dc = 0" in points[1]
    assert "alter vb2 dc = 1.2" in points[1] and "alter vb5 dc = 1.2" in points[1]
    assert "alter vb4 dc = 0" in points[1]
    assert "alter vb0 dc = 0" in points[0] and "alter vb5 dc = 0" in points[0]
    assert 'echo "dc_current_37 = $&current"' in text


def test_agreement_with_the_transistor_run():
    law = power_law_model(reference_code=20)
    # the transistor run landed one code up, 0.5% below the model's frequency there
    transistor_hz = law.frequency(21) / 1.005
    found = calibrate.agreement(law, 21, transistor_hz / 1e6)
    assert found["model_code"] == 20
    assert found["model_code_error"] == 1
    assert found["model_freq_error_pct"] == pytest.approx(0.5, rel=1e-6)
    # and one code down, with the model reading low
    found = calibrate.agreement(law, 19, law.frequency(19) / 0.99 / 1e6)
    assert found["model_code_error"] == 1
    assert found["model_freq_error_pct"] == pytest.approx(1.0, rel=1e-6)


def write_run(out, corner, law, measured):
    folder = records.run_folder(out, corner)
    (folder / "codes").mkdir(parents=True)
    law.save(folder / "model.json")
    (folder / "codes" / "transistor.json").write_text(json.dumps({str(code): value
                                                                  for code, value in measured.items()}))


def test_records_find_the_table_error_and_the_phase_spread(tmp_path):
    law = power_law_model(reference_hz=802e6)
    measured = {code: law.frequency(code) for code in range(64)}
    measured[45] *= 1.002     # model reads 0.2% low here
    measured[10] /= 1.001     # and 0.1% high here
    write_run(tmp_path, "tt", law, measured)
    model, table = records.load(tmp_path, "tt")
    result = records.summary(model, table, runs=300)
    assert result["table_error_code"] == 45
    assert result["table_error_pct"] == pytest.approx(100 * (1 - 1 / 1.002), rel=1e-6)
    assert result["within_one"] == 1.0
    assert sum(result["phase_codes"].values()) == 300
    # f follows I to the 0.72 power, so the steps shrink as the code rises
    assert result["max_step_code"] == 0 and result["min_step_code"] == 62


def test_records_refuse_a_missing_or_short_table(tmp_path):
    law = power_law_model()
    with pytest.raises(ModelError):
        records.load(tmp_path, "tt")
    write_run(tmp_path, "tt", law, {code: 800e6 for code in range(63)})
    with pytest.raises(ModelError):
        records.load(tmp_path, "tt")
