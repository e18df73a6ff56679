import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VIEW = ROOT / "rtl" / "boule_sar_ctrl_cosim.spice"
BENCH_INPUTS = ["sample", "rst_n", "test", *(f"force{bit}" for bit in range(10))]
BENCH_OUTPUTS = [*(f"data{bit}" for bit in range(10)), "eoc", "decision"]


def generator():
    spec = importlib.util.spec_from_file_location("gen_port_cells", ROOT / "rtl" / "gen_port_cells.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def devices(lines):
    """Total width of each device kind, keyed by its unordered channel terminals, gate, bulk, model and length."""
    totals = {}
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        values = dict(field.split("=") for field in fields[6:])
        count = int(values.pop("m", 1))
        values.pop("mult", None)
        width = float(values.pop("w").rstrip("u"))
        key = (frozenset(fields[1:4:2]), fields[2], fields[4], fields[5], values["l"])
        totals[key] = totals.get(key, 0) + count * width
    return totals


def test_committed_cells_match_the_generator():
    assert (ROOT / "rtl" / "boule_port_cells.spice").read_text() == generator().text()


def test_merged_cells_keep_the_kit_widths():
    module = generator()
    kit = module.KIT_CELLS.read_text()
    for name in module.CELLS:
        original = module.kit_cell(kit, name)
        merged = module.merged(original, name)
        assert devices(original) == devices(merged)
        assert len(merged) < len(original)


def test_view_keeps_only_the_comparator_and_array_cells():
    text = VIEW.read_text()
    cells = re.findall(r"(?m)^X\w+ (\S+) .* (\S+) (\S+)$", text)
    assert not {net for net, _, _ in cells} & set(BENCH_INPUTS)
    assert not {net for _, net, _ in cells} & set(BENCH_OUTPUTS)
    assert sorted(cell for _, _, cell in cells) == sorted(["sky130_fd_sc_hd__buf_1"] * 2 + ["boule_buf_4_merged"] * 20
                                                       + ["boule_buf_2_merged"])


def test_view_names_the_pin_delays_that_are_written():
    from boule import pin_cells

    written = {line.split()[1].split("=")[0] for line in pin_cells.params(dict.fromkeys(pin_cells.NAMES, 1e-11), "test")
               if line.startswith(".param")}
    named = set(re.findall(r"\bctrl_pin_\w+_(?:rise|fall)\b", VIEW.read_text()))
    assert named == written
