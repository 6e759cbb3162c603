import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import converter_record  # noqa: E402

VDD = 1.2
PERIOD = 50e-9
CLK_RISE = 10e-9


def synthetic(path, codes, inputs, latency=5, first=7, shift=0.0):
    """Waveforms as wrdata writes them: ph1e falls 15 ns into each cycle."""
    time = np.arange(0, CLK_RISE + (first + len(codes) + latency + 2) * PERIOD, 0.25e-9)
    phase = (time - CLK_RISE) % PERIOD
    columns = {
        "inp": np.zeros_like(time), "inn": np.zeros_like(time),
        "clk": np.where(phase < PERIOD / 2, VDD, 0.0),
        "ph1e": np.where((phase > 1e-9) & (phase < 15e-9 + shift), VDD, 0.0),
    }
    for i in range(13):
        columns[f"o{i}"] = np.zeros_like(time)
    for k, (code, value) in enumerate(zip(codes, inputs)):
        cycle = first + k
        start = CLK_RISE + cycle * PERIOD
        window = (time >= start) & (time < start + PERIOD)
        columns["inp"][window] = 0.6 + value / 2
        columns["inn"][window] = 0.6 - value / 2
        out = (time >= CLK_RISE + (cycle + latency) * PERIOD) & (time < CLK_RISE + (cycle + latency + 1) * PERIOD)
        for bit in range(10):
            columns[f"o{bit}"][out] = VDD * ((code >> (9 - bit)) & 1)
        columns["o12"][out] = VDD
    names = ["inp", "inn", "clk", "ph1e"] + [f"o{i}" for i in range(13)]
    data = np.column_stack([c for name in names for c in (time, columns[name])])
    np.savetxt(path, data)


def extract(tmp_path, data):
    record = tmp_path / "record.txt"
    status = converter_record.main([str(data), str(record), "--vdd", "1.2", "--period", "50e-9",
                                    "--clk-rise", "10e-9", "--first", "7", "--count", "4",
                                    "--latency", "5"])
    return status, record


def test_codes_and_inputs_are_paired_by_cycle(tmp_path):
    data = tmp_path / "wave.data"
    codes = [100, 900, 512, 3]
    inputs = [-0.3, 0.45, 0.0, -0.59]
    synthetic(data, codes, inputs)
    status, record = extract(tmp_path, data)
    assert status == 0
    rows = np.loadtxt(record)
    assert list(rows[:, 2].astype(int)) == codes
    # differential input in LSB of VDD/1024, positive when inp is above inn
    assert rows[:, 1] == pytest.approx(np.array(inputs) / (VDD / 1024), abs=1e-3)


def test_wrong_latency_reads_other_codes(tmp_path):
    data = tmp_path / "wave.data"
    synthetic(data, [100, 900, 512, 3], [0.1, 0.2, 0.3, 0.4], latency=4)
    status, record = extract(tmp_path, data)
    # valid is low where the bench expects the codes, or the codes are shifted
    assert status == 1 or list(np.loadtxt(record)[:, 2].astype(int)) != [100, 900, 512, 3]


def test_garbled_waveforms_fail(tmp_path):
    data = tmp_path / "wave.data"
    data.write_text("0 1 2\n3 4\n")
    with pytest.raises(ValueError):
        extract(tmp_path, data)


def test_short_run_fails(tmp_path):
    data = tmp_path / "wave.data"
    synthetic(data, [100, 900], [0.1, 0.2])
    status, _ = extract(tmp_path, data)
    assert status == 1
