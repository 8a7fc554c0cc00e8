import struct
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_channel as pc  # noqa: E402
import wave_data  # noqa: E402

HEADER = " time_s          in_v            out_v           far_v          \n"


def wave_text(n=200, t0=235e-6, dt=20e-9, vin=0.3, vout=1.65, vfar=2.7):
    rows = [HEADER]
    for i in range(n):
        rows.append(f" {t0 + i * dt:.8e} {vin:.8e} {vout:.8e} {vfar:.8e} \n")
    return "".join(rows)


def write(tmp_path, text, name="channel_wave.data"):
    p = tmp_path / name
    p.write_text(text)
    (tmp_path / "cells.spice").write_text("* tislew_core, extracted by Magic\n")
    return p


def test_columns_keep_their_names(tmp_path):
    w = pc.read_wave(write(tmp_path, wave_text()))
    assert len(w["time_s"]) == 200
    assert w["in_v"][7] == pytest.approx(0.3)
    assert w["out_v"][7] == pytest.approx(1.65)
    assert w["far_v"][7] == pytest.approx(2.7)
    assert w["time_s"][1] - w["time_s"][0] == pytest.approx(20e-9)


def test_writes_a_small_png(tmp_path):
    png = tmp_path / "out.png"
    write(tmp_path, wave_text())
    assert pc.main(["plot_channel.py", str(tmp_path), "abc1234", str(png)]) == 0
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", data[16:24])
    assert (width, height) == (640, 340)
    assert len(data) < 200_000


def garbled_cases():
    good = wave_text().splitlines(keepends=True)
    swapped = good[:]
    swapped[0] = " time_s          out_v           in_v            far_v          \n"
    short_row = good[:]
    short_row[50] = " 2.36e-04 0.3 1.65 \n"
    word = good[:]
    word[60] = " 2.36e-04 0.3 abc 2.7 \n"
    nan = good[:]
    nan[70] = " 2.36e-04 0.3 nan 2.7 \n"
    back = good[:]
    back[80], back[81] = back[81], back[80]
    volts = good[:]
    volts[90] = " 2.36e-04 0.3 1.65e3 2.7 \n"
    return {
        "empty": "",
        "no header": "".join(good[1:]),
        "swapped header": "".join(swapped),
        "too few rows": "".join(good[:20]),
        "short row": "".join(short_row),
        "not a number": "".join(word),
        "nan": "".join(nan),
        "time goes back": "".join(back),
        "volts unit lost": "".join(volts),
        "truncated mid-row": "".join(good)[:-30],
    }


@pytest.mark.parametrize("case", sorted(garbled_cases()))
def test_garbled_input_fails(tmp_path, case):
    p = write(tmp_path, garbled_cases()[case])
    with pytest.raises(wave_data.WaveError):
        pc.read_wave(p)
    png = tmp_path / "out.png"
    assert pc.main(["plot_channel.py", str(tmp_path), "abc1234", str(png)]) == 1
    assert not png.exists()


def test_missing_input_fails(tmp_path):
    png = tmp_path / "out.png"
    with pytest.raises(wave_data.WaveError):
        pc.read_wave(tmp_path / "absent.data")
    assert pc.main(["plot_channel.py", str(tmp_path), "abc1234", str(png)]) == 1
    assert not png.exists()

