import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "datasheet_table.py"
spec = importlib.util.spec_from_file_location("datasheet_table", SCRIPT)
dt = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dt)

CONFIG = """
[[spec]]
name = "slew"
figure = "channel.slew_vus"
about = "near-end slew"

[[spec]]
name = "offset"
figure = "trim.offset_mv"
about = "offset after trim"
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| near-end slew | at least 4 | 5.5 | V/us | ss_cold | 5.5 | 9.5 | met on the schematic |
| offset after trim | at most 1 | 0.8 | mV | tt sample 2 | 0.2 | 0.8 | met on the schematic |
"""


def run_folder(tmp_path, values, table=TABLE):
    run = tmp_path / "run"
    (run / "spec/channel/tt").mkdir(parents=True)
    (run / "spec/channel/tt/cells.spice").write_text("* tislew_core, extracted by Magic\n")
    (run / "spec/table.md").write_text(table)
    (run / "spec/values.csv").write_text("row,where,value,unit,netlist\n" + values)
    config = tmp_path / "tislew.toml"
    config.write_text(CONFIG)
    return run, config


def row(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_each_corner_in_both_orders(tmp_path, order):
    slews = ["slew,tt,9.5,V/us,schematic", "slew,ss_cold,5.5,V/us,schematic", "slew,ss_cold,6.5,V/us,schematic"]
    offsets = ["offset,tt sample 1,0.2,mV,schematic", "offset,tt sample 2,0.8,mV,schematic"]
    run, config = run_folder(tmp_path, "\n".join(slews[::order] + offsets[::order]) + "\n")
    text = dt.build(run, "abc1234", config)
    assert row(text, "slew") == "| slew | at least 4 | V/us | 9.5 | 5.5 (2) |  | extracted core | met |"
    assert row(text, "offset") == "| offset | at most 1 | mV | 0.8 (2) |  |  |  | met |"
    assert "commit abc1234" in text


def test_table_goes_between_the_markers(tmp_path):
    document = f"intro\n{dt.BEGIN}\nold\n{dt.END}\nafter\n"
    assert dt.insert(document, "new") == f"intro\n{dt.BEGIN}\nnew\n{dt.END}\nafter\n"
    with pytest.raises(dt.TableError):
        dt.insert("no markers\n", "new")
    with pytest.raises(dt.TableError):
        dt.insert(document + dt.BEGIN + "\n", "new")


@pytest.mark.parametrize("case", ["missing table", "unknown row", "short row", "garbled value"])
def test_bad_input_fails(tmp_path, case):
    values = "slew,tt,9.5,V/us,schematic\n"
    table = TABLE
    if case == "unknown row":
        table = TABLE.replace("near-end slew", "far-end slew")
    if case == "short row":
        table = TABLE.replace("| met on the schematic |\n| offset", "|\n| offset")
    if case == "garbled value":
        values = "slew,tt,fast,V/us,schematic\n"
    run, config = run_folder(tmp_path, values, table)
    if case == "missing table":
        (run / "spec/table.md").unlink()
    with pytest.raises(dt.TableError):
        dt.build(run, "abc1234", config)
    document = tmp_path / "datasheet.md"
    document.write_text(f"{dt.BEGIN}\n{dt.END}\n")
    assert dt.main(["datasheet_table.py", str(run), "abc1234", str(document)]) == 1
    assert document.read_text() == f"{dt.BEGIN}\n{dt.END}\n"
