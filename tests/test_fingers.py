import re
from pathlib import Path

import numpy as np
import pytest

from lsa10 import fingers

CASES = Path(__file__).resolve().parent / "cases" / "fingers"
STAGE = (CASES / "stage.spice").read_text()


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def width_um(line):
    return float(re.search(r"\bw=([0-9.]+)u", line).group(1))


def test_split_keeps_width_and_nodes():
    found = devices(fingers.split(STAGE, ["XM1", "XM3"]))
    pair = [line for name, line in found.items() if name.startswith("XM1_")]
    mirror = [line for name, line in found.items() if name.startswith("XM3_")]
    assert len(pair) == 20 and len(mirror) == 18
    assert sum(width_um(line) for line in pair) == pytest.approx(140)
    assert sum(width_um(line) for line in mirror) == pytest.approx(86.4)
    assert all(" ng=1 " in line and "l=1.5u" in line for line in pair)
    assert all(line.split()[1:5] == ["n1d", "inn", "ps", "vdd"] for line in pair)
    # a device not named stays as it was
    assert found["XM0"] == devices(STAGE)["XM0"]


@pytest.mark.parametrize("text, names, reason", [
    (STAGE, ["XM9"], "not in the netlist: XM9"),
    (STAGE.replace(" ng=20", ""), ["XM1"], "no ng="),
    (STAGE.replace("w=140u", "w=14x0u"), ["XM1"], "is not a length"),
    (STAGE.replace("ng=20 m=1", "ng=20 m=2"), ["XM1"], "m=2"),
    (STAGE + "XM1 a b c d sg13_lv_pmos w=1u l=1u ng=1 m=1\n", ["XM1"], "found twice"),
])
def test_split_refuses_what_it_cannot_split(text, names, reason):
    with pytest.raises(fingers.FingerError, match=re.escape(reason)):
        fingers.split(text, names)


def write_samples(folder, offsets):
    for number, offset in enumerate(offsets, 1):
        path = folder / "spec" / "dc" / f"tt_sample_{number}"
        path.mkdir(parents=True)
        (path / "post.log").write_text(f"gain_vv = 10\noffset_mv = {offset}\n")


def test_record_known_answers(tmp_path):
    offsets = {"multi": [-0.4, 0.0, 0.4], "split": [-0.2, 0.0, 0.2], "extracted": [0.1, 0.3, 0.5]}
    for name, values in offsets.items():
        write_samples(tmp_path / name, values)
    out = tmp_path / "record.toml"
    assert fingers.main(["record", "--multi-finger", str(tmp_path / "multi"), "--split-finger",
                         str(tmp_path / "split"), "--extracted", str(tmp_path / "extracted"),
                         "--samples", "3", "-o", str(out)]) == 0
    text = out.read_text()
    assert "sigma_standard_error_pct = 50" in text
    sections = text.split("\n[")[1:]
    assert [section.split("]")[0] for section in sections] == ["multi_finger", "split_finger", "extracted"]
    assert "offset_sigma_mv = 0.4\n" in sections[0] and "offset_sigma_mv = 0.2\n" in sections[1]
    assert "offset_mean_mv = 0.3\n" in sections[2] and "offset_sigma_mv = 0.2\n" in sections[2]


def test_record_fails_on_missing_or_garbled_samples(tmp_path, capsys):
    write_samples(tmp_path / "good", [0.1, 0.2, 0.3])
    write_samples(tmp_path / "short", [0.1, 0.2])
    write_samples(tmp_path / "garbled", [0.1, "x", 0.3])
    out = tmp_path / "record.toml"
    for bad in ("short", "garbled", "absent"):
        code = fingers.main(["record", "--multi-finger", str(tmp_path / "good"), "--split-finger",
                             str(tmp_path / bad), "--extracted", str(tmp_path / "good"),
                             "--samples", "3", "-o", str(out)])
        assert code != 0
        assert not out.exists()
        assert "fingers:" in capsys.readouterr().err
