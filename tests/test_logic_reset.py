# Icarus reset test of the logic

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESET_TEST = ROOT / "benches/logic/reset_test"

TINY = """
module synth_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        div,
    input  logic [13:0] fc_q,
    input  logic        lead_ref,
    input  logic        lead_div,
    output logic        fc_en,
    output logic        fc_clr,
    output logic        en,
    output logic [3:0]  band,
    output logic [4:0]  trim,
    output logic        hold,
    output logic [1:0]  vsel,
    output logic        chan,
    input  logic [3:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        we,
    output logic [7:0]  rdata
);
    logic [4:0] code;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fc_en <= 1'b0;
            fc_clr <= 1'b0;
            en <= 1'b0;
            band <= '0;
            hold <= 1'b1;
            vsel <= '0;
            chan <= 1'b0;
        end else if (we) begin
            code <= wdata[4:0] ^ fc_q[4:0] ^ {3'b000, div, lead_ref ^ lead_div};
        end
    end
    assign trim = code;
    assign rdata = {4'b0000, addr};
endmodule
"""


def run(rtl, out):
    result = subprocess.run([sys.executable, str(RESET_TEST), "--rtl", str(rtl), "--out", str(out)],
                            capture_output=True, text=True)
    match = re.search(r"^unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    return result.returncode, int(match.group(1)) if match else None


def test_design_has_no_unknown_output(tmp_path):
    assert run(ROOT / "rtl", tmp_path) == (0, 0)


def test_tiny_design_with_an_unreset_output_fails(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "synth_logic.sv").write_text(TINY)
    assert run(rtl, tmp_path / "out") == (0, 5)


def test_copy_without_one_register_reset_fails(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    sequencer = rtl / "logic_sequencer.sv"
    text = sequencer.read_text()
    line = "            reading             <= '0;\n"
    assert text.count(line) == 1
    sequencer.write_text(text.replace(line, ""))
    code, count = run(rtl, tmp_path / "out")
    assert code == 0
    assert count == 8


def test_missing_design_fails(tmp_path):
    assert run(tmp_path / "empty", tmp_path / "out") == (1, None)


def test_garbled_design_fails(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "synth_logic.sv").write_text(TINY.replace("endmodule", ""))
    assert run(rtl, tmp_path / "out") == (1, None)
