"""Tiler tests: plans it refuses, where it puts ties, and a 3-bit array.

kotile/tiler.py builds an array from a plan. These tests feed it plans that
it must refuse (a tie gap one site past the tie distance, a cell that does
not exist, garbled TOML and incomplete plans), check its tie placement on
made-up widths, and build a 3-bit chain from the built leaf cells, whose
layout labels, schematic, Verilog model and LEF must name the same ports and
the same chain order. The model of the 3-bit chain shifts a pattern in Icarus.
signoff's checks judge the 16-bit array.
"""

import json
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from kotile import tiler

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "tiler"
TEMPLATE = ROOT / "build" / "template.json"
GDS = ROOT / "build" / "gds"


def template():
    assert TEMPLATE.exists(), f"{TEMPLATE} is missing; run make template"
    return json.loads(TEMPLATE.read_text())


def plan_text(bits=3, extra=""):
    return (f'name = "chain{bits}"\ntie = "slice_tap"\n{extra}\n[[row]]\ncells = ["cfgbit*{bits}"]\n\n'
            '[pins]\nchain_in = "SDI"\nbit = {D = "D{index}", Q = "Q{index}"}\nbus = ["CLK", "SHIFT", "LOAD", "RESET_B"]\n')


def write_plan(tmp_path, text, name="plan.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


# Plans the tiler refuses

def test_tie_limit_from_the_template():
    limit = tiler.tie_limit(template(), 2)
    print(f"at most {limit} sites between ties")
    # Twice 20 um less twice the 0.96 um tie, in 0.48 um sites
    assert limit == 79


def test_tie_gap_one_site_past_the_limit_is_refused():
    limit = tiler.tie_limit(template(), 2)
    widths = {"cfgbit": 65, "slice_tap": 2}
    plan = tiler.parse_plan(tiler.tomllib.loads(plan_text(extra=f"tie_gap = {limit + 1}")))
    with pytest.raises(tiler.TilerError, match=f"tie_gap {limit + 1} sites passes the tie distance's {limit}"):
        tiler.place(plan, widths, template())
    print("a gap at the limit is taken")
    plan = tiler.parse_plan(tiler.tomllib.loads(plan_text(extra=f"tie_gap = {limit}")))
    assert len(tiler.place(plan, widths, template())) == 7


def test_cell_wider_than_the_gap_is_refused():
    plan = tiler.parse_plan(tiler.tomllib.loads(plan_text(extra="tie_gap = 64")))
    with pytest.raises(tiler.TilerError, match="cfgbit is 65 sites wide, more than the 64"):
        tiler.place(plan, {"cfgbit": 65, "slice_tap": 2}, template())


def test_unknown_cell_is_refused(tmp_path):
    path = write_plan(tmp_path, plan_text().replace('"cfgbit*3"', '"nocell*3"'))
    with pytest.raises(tiler.TilerError, match="cell nocell does not exist"):
        tiler.read_plan(path)


@pytest.mark.parametrize("case", sorted(path.name for path in CASES.glob("garbled_*.toml")))
def test_garbled_plan_is_refused(case):
    with pytest.raises(tiler.TilerError) as refused:
        tiler.read_plan(CASES / case)
    print(f"{case}: {refused.value}")


def test_missing_plan_is_refused(tmp_path):
    with pytest.raises(tiler.TilerError, match="is missing"):
        tiler.read_plan(tmp_path / "absent.toml")


# Tie placement

def test_ties_at_both_ends_and_where_the_gap_fills():
    plan = tiler.parse_plan(tiler.tomllib.loads(plan_text(bits=5)))
    placed = tiler.place(plan, {"cfgbit": 30, "slice_tap": 2}, template())
    # Two 30-site bits fill 60 of 79 sites; a third would make 90
    assert [item.cell for item in placed] == ["slice_tap", "cfgbit", "cfgbit", "slice_tap", "cfgbit", "cfgbit",
                                              "slice_tap", "cfgbit", "slice_tap"]
    assert [item.x for item in placed] == [0, 2, 32, 62, 64, 94, 124, 126, 156]


# A 3-bit array

@pytest.fixture(scope="module")
def chain3(tmp_path_factory):
    folder = tmp_path_factory.mktemp("chain3")
    plan = write_plan(folder, plan_text(), "chain3.toml")
    return tiler.build(plan, folder, gds_dir=GDS, template_path=TEMPLATE)


def gds_labels(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = {}
    for metal in ("Metal1", "Metal3", "Metal4"):
        index = layout.find_layer(*template()["layers"][f"{metal}.text"])
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append((metal, shape.text.trans.disp.x * layout.dbu))
    return found


def test_views_name_the_same_ports(chain3):
    schematic = chain3["schematic"].read_text()
    subcircuit = next(line.split()[2:] for line in schematic.splitlines() if line.startswith(".subckt"))
    model = chain3["verilog"].read_text()
    module = re.search(r"module chain3 \(([^)]*)\);", model)[1].replace(" ", "").split(",")
    lef = re.findall(r"^  PIN (\S+)$", chain3["lef"].read_text(), re.M)
    labels = gds_labels(chain3["gds"])
    print(f"ports: {' '.join(subcircuit)}")
    assert subcircuit == ["SDI", "D0", "D1", "D2", "CLK", "SHIFT", "LOAD", "RESET_B", "Q0", "Q1", "Q2", "VDD", "VSS"]
    assert module == [port for port in subcircuit if port not in ("VDD", "VSS")]
    assert sorted(lef) == sorted(subcircuit)
    assert sorted(labels) == sorted(subcircuit)


def test_schematic_chains_each_bit_to_the_next(chain3):
    lines = [line.split() for line in chain3["schematic"].read_text().splitlines() if line.startswith("x")]
    bits = [words for words in lines if words[-1] == "cfgbit"]
    ties = [words for words in lines if words[-1] == "slice_tap"]
    assert len(bits) == 3 and len(ties) == 4
    # cfgbit's ports: SDI D SHIFT LOAD CLK RESET_B Q VDD VSS
    assert [(words[1], words[2], words[7]) for words in bits] == [("SDI", "D0", "Q0"), ("Q0", "D1", "Q1"), ("Q1", "D2", "Q2")]


def test_layout_puts_each_q_after_its_bit_and_stripes_over_each_tie(chain3):
    labels = gds_labels(chain3["gds"])
    site = template()["site"]["width"]
    # tie 2 sites, bit 65 sites: Q_n sits in the tie that follows bit n
    for index in range(3):
        (metal, x), = labels[f"Q{index}"]
        left = (2 + 67 * index + 65) * site
        assert metal == "Metal1" and left < x < left + 2 * site, f"Q{index} at x {x}"
    stripes = [x for metal, x in labels["VDD"] + labels["VSS"] if metal == "Metal4"]
    assert len(stripes) == 8


def test_model_shifts_a_pattern_in_icarus(chain3, tmp_path):
    bench = tmp_path / "bench.v"
    bits = [1, 0, 1, 1, 0]
    steps = "\n".join(f"    SDI = {bit}; #1 CLK = 1; #1 CLK = 0; #1 $display(\"%b%b%b\", Q0, Q1, Q2);" for bit in bits)
    bench.write_text(f"""module bench;
  reg SDI = 0, CLK = 0, SHIFT = 0, LOAD = 0, RESET_B = 0;
  wire Q0, Q1, Q2;
  chain3 dut (.SDI(SDI), .D0(1'b1), .D1(1'b1), .D2(1'b1), .CLK(CLK), .SHIFT(SHIFT), .LOAD(LOAD), .RESET_B(RESET_B),
              .Q0(Q0), .Q1(Q1), .Q2(Q2));
  initial begin
    #1 RESET_B = 1; SHIFT = 1;
{steps}
    SHIFT = 0; LOAD = 1; #1 CLK = 1; #1 CLK = 0; #1 $display("%b%b%b", Q0, Q1, Q2);
    $finish;
  end
endmodule
""")
    compiled = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-o", str(compiled), str(bench), str(chain3["verilog"])], check=True)
    output = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, check=True).stdout
    printed = [line for line in output.split() if re.fullmatch(r"[01xz]{3}", line)]
    print(f"Q0 Q1 Q2 after each edge: {printed}")
    assert printed == ["100", "010", "101", "110", "011", "111"]
