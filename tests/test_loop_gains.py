# ==============================================================================
# test_loop_gains.py: serial gain products against their direct values
# ==============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "rtl" / "loop_gains.sv"
CLOCK_GATE = ROOT / "rtl" / "clock_gate.sv"
CHANGES = 3000
SEED = 20261223

# ------------------------------------------------------------------ testbench

# Each change of alpha, rho, s or the override is followed by 0 to 60 quiet
# cycles. A change during a pass waits for its end, so after 35 quiet cycles
# (two passes) the gains must equal the saturated products,
# and in every cycle they must equal either the value before the change or
# the final one, never a partial sum.
TESTBENCH = r"""
`timescale 1ns / 1ps
module loop_gains_check;

    logic        ref_clk = 1'b1;
    logic        reset_n = 1'b0;
    logic [15:0] alpha = '0, rho = '0, scale = '0;
    logic        gain_override = 1'b0;
    logic [16:0] kp_override = '0;
    logic [23:0] ki_override = '0;
    logic [16:0] kp;
    logic [23:0] ki;

    loop_gains dut (
        .ref_clk(ref_clk), .reset_n(reset_n), .alpha(alpha), .rho(rho), .scale(scale),
        .gain_override(gain_override), .kp_override(kp_override), .ki_override(ki_override),
        .kp(kp), .ki(ki)
    );

    always #4 ref_clk = ~ref_clk;

    integer seed, changes, change, quiet, cycle, mismatches, partial, saturated, settled, known;
    logic [16:0] kp_expected, kp_previous;
    logic [23:0] ki_expected, ki_previous;

    function automatic logic [15:0] operand(input integer kind);
        case (kind)
            0:       operand = 16'($random(seed)) & 16'h00ff;
            1:       operand = 16'hffff;
            default: operand = 16'($random(seed));
        endcase
    endfunction

    task automatic expect_gains;
        logic [31:0] kp_product, ki_product;
        kp_product = 32'(alpha) * 32'(scale);
        ki_product = 32'(rho) * 32'(scale);
        if (gain_override) begin
            kp_expected = kp_override;
            ki_expected = ki_override;
        end else begin
            kp_expected = kp_product[31] ? 17'h1ffff : kp_product[30:14];
            ki_expected = (|ki_product[31:28]) ? 24'hffffff : ki_product[27:4];
            if (kp_product[31] || (|ki_product[31:28])) saturated = saturated + 1;
        end
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed) || !$value$plusargs("changes=%d", changes)) begin
            $display("missing plusargs");
            $fatal(1);
        end
        mismatches = 0; partial = 0; saturated = 0; settled = 0; known = 0;
        #10 reset_n = 1'b1;
        kp_previous = '0;
        ki_previous = '0;
        known = 0;
        for (change = 0; change < changes; change = change + 1) begin
            @(posedge ref_clk);
            #1;
            case ({$random(seed)} % 6)
                0:       alpha = operand({$random(seed)} % 4);
                1:       rho = operand({$random(seed)} % 4);
                2:       scale = operand({$random(seed)} % 4);
                3:       gain_override = !gain_override;
                4: begin
                    kp_override = 17'($random(seed));
                    ki_override = 24'($random(seed));
                end
                default: begin
                    alpha = operand({$random(seed)} % 4);
                    rho = operand({$random(seed)} % 4);
                    scale = operand({$random(seed)} % 4);
                end
            endcase
            expect_gains;
            quiet = {$random(seed)} % 61;
            for (cycle = 0; cycle < quiet; cycle = cycle + 1) begin
                @(negedge ref_clk);
                #1;
                if (known && !gain_override && !((kp === kp_previous && ki === ki_previous)
                        || (kp === kp_expected && ki === ki_expected)))
                    partial = partial + 1;
                if (cycle >= 35) begin
                    settled = settled + 1;
                    if (kp !== kp_expected || ki !== ki_expected) begin
                        if (mismatches < 5)
                            $display("mismatch change %0d: kp %0d/%0d ki %0d/%0d", change, kp, kp_expected,
                                     ki, ki_expected);
                        mismatches = mismatches + 1;
                    end
                end
            end
            known = quiet >= 36 && !gain_override;
            kp_previous = kp;
            ki_previous = ki;
        end
        $display("changes %0d mismatches %0d partial %0d settled %0d saturated %0d", changes, mismatches, partial,
                 settled, saturated);
        $finish;
    end

endmodule
"""


def parse(text):
    """Mismatch, partial-value, settled-cycle and saturation counts of the bench output."""
    found = re.search(r"^changes (\d+) mismatches (\d+) partial (\d+) settled (\d+) saturated (\d+)$", text,
                      re.MULTILINE)
    if found is None:
        raise ValueError("no result line in the bench output")
    return tuple(int(value) for value in found.groups())


def simulate(folder, source, changes=CHANGES, seed=SEED):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    for path in (source, CLOCK_GATE):
        if not path.is_file():
            pytest.fail(f"{path} does not exist")
    bench = folder / "loop_gains_check.sv"
    bench.write_text(TESTBENCH)
    build = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "bench.vvp"), str(source), str(CLOCK_GATE), str(bench)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(folder / "bench.vvp"), f"+seed={seed}", f"+changes={changes}"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return parse(run.stdout)


def test_gains_settle_to_the_saturated_products(tmp_path):
    changes, mismatches, partial, settled, saturated = simulate(tmp_path, SOURCE)
    assert changes == CHANGES
    assert mismatches == 0 and partial == 0
    assert settled > 5 * CHANGES and saturated > 50


def test_a_shifted_product_is_caught(tmp_path):
    mutant = tmp_path / "loop_gains.sv"
    text = SOURCE.read_text()
    assert "{kp_high[14:0], kp_low}" in text
    mutant.write_text(text.replace("{kp_high[14:0], kp_low}", "{kp_high[13:0], kp_low, 1'b0}"))
    _, mismatches, _, _, _ = simulate(tmp_path, mutant, changes=300)
    assert mismatches > 0


def test_a_gain_taken_mid_pass_is_caught(tmp_path):
    mutant = tmp_path / "loop_gains.sv"
    text = SOURCE.read_text()
    assert "end else if (!busy && !changed) begin" in text
    mutant.write_text(text.replace("end else if (!busy && !changed) begin", "end else begin"))
    _, _, partial, _, _ = simulate(tmp_path, mutant, changes=300)
    assert partial > 0


def test_parse_reads_the_summary():
    assert parse("x\nchanges 5 mismatches 1 partial 2 settled 30 saturated 4\n") == (5, 1, 2, 30, 4)


def test_parse_rejects_garbled_output():
    with pytest.raises(ValueError):
        parse("changes 5 mismatches one partial 2 settled 30 saturated 4\n")
    with pytest.raises(ValueError):
        parse("")
