import math

import numpy as np

from ebesh import plots



def write_record(path):
    times = np.arange(0, 34e-6, 1e-9)
    source = 0.8 + 0.4 * np.sin(2 * math.pi * 968.75e3 * times)
    held = np.interp(np.floor(times / 500e-9) * 500e-9, times, source)
    path.write_text("\n".join(f"{t:.9e} {a:.9e} {t:.9e} {b:.9e}" for t, a, b in zip(times, source, held)))


def test_plots_write_pngs(tmp_path):
    record = tmp_path / "held.txt"
    write_record(record)
    for kind in ("held", "spectrum"):
        output = tmp_path / f"{kind}.png"
        assert plots.main([kind, str(record), str(output)]) == 0
        assert output.read_bytes()[:4] == b"\x89PNG"


def test_garbled_record_fails(tmp_path):
    record = tmp_path / "held.txt"
    record.write_text("0 0.8 0 0.8\nnot numbers\n")
    assert plots.main(["held", str(record), str(tmp_path / "out.png")]) == 1
