# ==============================================================================
# test_pi_filter_equivalence.py: retimed pi_filter against the direct form
# ==============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = Path(__file__).parent / "cases" / "pi_filter_reference.sv"
SOURCES = [ROOT / "rtl" / "khuren_pkg.sv", ROOT / "rtl" / "pi_filter.sv", REFERENCE]
CYCLES = 200_000
SEED = 20240611

# Coverage every run must reach, in cycles
COVERAGE = ("flag", "both", "load", "freeze", "hold", "off", "gain_change", "step",
            "integral_high", "integral_low", "fine_low", "fine_high", "middle", "reset")

# ------------------------------------------------------------------ testbench

# Inputs change after the rising edge, as the TDC drives them, and both filters
# are compared after every falling edge. Each run of 64 to 2047 cycles draws a
# regime of gains, flag rate and control rates, so the rails are reached.
TESTBENCH = r"""
`timescale 1ns / 1ps
module pi_filter_equivalence;

    logic               ref_clk = 1'b1;
    logic               reset_n = 1'b0;
    logic [7:0]         q = '0;
    logic               early = 1'b0, late = 1'b0;
    logic [2:0]         d_applied = '0;
    logic [16:0]        kp = '0;
    logic [23:0]        ki = '0;
    logic [7:0]         q_late = 8'h0f;
    logic               early_late = 1'b0, late_late = 1'b0;
    logic [2:0]         d_late = '0;
    logic               hold = 1'b0, freeze = 1'b0, proportional_off = 1'b0, load = 1'b0;
    logic signed [19:0] preset = '0;
    logic signed [20:0] step = '0;
    logic signed [7:0]  offset = '0;

    logic [6:0]         fine_dut, fine_ref;
    logic signed [6:0]  error_dut, error_ref;
    logic               flagged_dut, flagged_ref;
    logic signed [19:0] integral_dut, integral_ref;

    pi_filter dut (
        .ref_clk(ref_clk), .reset_n(reset_n), .q(q), .early(early), .late(late), .d_applied(d_applied),
        .kp(kp), .ki(ki), .hold(hold), .freeze(freeze), .proportional_off(proportional_off),
        .load(load), .preset(preset), .step(step), .offset(offset), .fine(fine_dut), .error(error_dut),
        .flagged(flagged_dut), .integral(integral_dut)
    );

    // The reference decides within the half cycle, so it takes the TDC word
    // one falling edge late.
    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            q_late     <= 8'h0f;
            early_late <= 1'b0;
            late_late  <= 1'b0;
            d_late     <= '0;
        end else begin
            q_late     <= q;
            early_late <= early;
            late_late  <= late;
            d_late     <= d_applied;
        end
    end

    pi_filter_reference reference (
        .ref_clk(ref_clk), .reset_n(reset_n), .q(q_late), .early(early_late), .late(late_late),
        .d_applied(d_late), .kp(kp), .ki(ki), .hold(hold), .freeze(freeze), .proportional_off(proportional_off),
        .load(load), .preset(preset), .step(step), .offset(offset), .fine(fine_ref), .error(error_ref),
        .flagged(flagged_ref), .integral(integral_ref)
    );

    always #4 ref_clk = ~ref_clk;

    integer seed, cycles, cycle, regime_left, mismatches;
    integer flag_rate, control_rate, step_rate, gain_rate, spread, gain_size;
    integer flag_count, both_count, load_count, freeze_count, hold_count, off_count;
    integer gain_change_count, step_count, integral_high_count, integral_low_count;
    integer fine_low_count, fine_high_count, middle_count, reset_count;
    logic [16:0] kp_before;
    logic [23:0] ki_before;

    function automatic integer draw(input integer limit);
        draw = {$random(seed)} % limit;
    endfunction

    function automatic logic [23:0] gain_bits(input integer size);
        case (size)
            0:       gain_bits = 24'({$random(seed)} % 16);
            1:       gain_bits = 24'({$random(seed)} % 4096);
            2:       gain_bits = 24'($random(seed));
            3:       gain_bits = 24'hffffff;
            default: gain_bits = 24'(1024 + {$random(seed)} % 16384);
        endcase
    endfunction

    task automatic new_regime;
        regime_left  = 64 + draw(1984);
        flag_rate    = draw(4) == 0 ? 300 : draw(60);
        control_rate = draw(3) == 0 ? 0 : draw(200);
        step_rate    = draw(3) == 0 ? 0 : draw(300);
        gain_rate    = draw(2) == 0 ? 0 : draw(100);
        spread       = draw(5);
        gain_size    = draw(5);
        kp = 17'(gain_bits(gain_size));
        ki = gain_bits(draw(5));
        offset = draw(4) == 0 ? 8'($random(seed)) : 8'(draw(5)) - 8'sd2;
    endtask

    task automatic drive;
        integer ones, flags;
        if (regime_left == 0) new_regime;
        regime_left = regime_left - 1;

        // TDC word, mostly thermometer near the middle, sometimes any pattern
        ones = 4 + draw(2 * spread + 1) - spread;
        if (draw(8) == 0) q = 8'($random(seed));
        else              q = 8'((16'h1 << ones) - 1);
        flags = draw(1000) < flag_rate ? 1 + draw(3) : 0;
        if (draw(500) == 0) flags = 3;
        early = flags == 1 || flags == 3;
        late  = flags == 2 || flags == 3;
        d_applied = 3'(draw(8));

        // controls
        hold             = draw(1000) < control_rate;
        freeze           = draw(1000) < control_rate / 4;
        proportional_off = draw(1000) < control_rate;
        load             = draw(1000) < control_rate / 3;
        preset           = draw(2) == 0 ? 20'($random(seed)) : (draw(2) == 0 ? 20'sh7ffff : -20'sh80000);
        if (draw(1000) < step_rate)
            case (draw(4))
                0:       step = 21'sh0fffff;
                1:       step = -21'sh100000;
                default: step = 21'($random(seed));
            endcase
        else
            step = '0;
        if (draw(20) == 0) offset = 8'($random(seed));

        // gains within a regime
        if (draw(1000) < gain_rate) begin
            case (draw(3))
                0:       kp = 17'(gain_bits(draw(5)));
                1:       ki = gain_bits(draw(5));
                default: begin
                    kp = 17'(gain_bits(draw(5)));
                    ki = gain_bits(draw(5));
                end
            endcase
        end
    endtask

    task automatic compare;
        if (fine_dut !== fine_ref || error_dut !== error_ref || flagged_dut !== flagged_ref
                || integral_dut !== integral_ref) begin
            if (mismatches < 5)
                $display("mismatch cycle %0d: fine %0d/%0d error %0d/%0d flagged %0d/%0d integral %0d/%0d",
                         cycle, fine_dut, fine_ref, error_dut, error_ref, flagged_dut, flagged_ref,
                         integral_dut, integral_ref);
            mismatches = mismatches + 1;
        end
    endtask

    task automatic count(input logic was_load, input logic was_freeze);
        if (early || late) flag_count = flag_count + 1;
        if (early && late) both_count = both_count + 1;
        if (was_load && !was_freeze) load_count = load_count + 1;
        if (was_freeze) freeze_count = freeze_count + 1;
        if (hold) hold_count = hold_count + 1;
        if (proportional_off) off_count = off_count + 1;
        if (kp !== kp_before || ki !== ki_before) gain_change_count = gain_change_count + 1;
        if (step != 0) step_count = step_count + 1;
        if (!was_load && !was_freeze) begin
            if (integral_ref == 20'sh7ffff) integral_high_count = integral_high_count + 1;
            if (integral_ref == -20'sh80000) integral_low_count = integral_low_count + 1;
            if (fine_ref == 7'd0) fine_low_count = fine_low_count + 1;
            if (fine_ref == 7'd127) fine_high_count = fine_high_count + 1;
            if (fine_ref != 7'd0 && fine_ref != 7'd127 && integral_ref != 20'sh7ffff && integral_ref != -20'sh80000)
                middle_count = middle_count + 1;
        end
    endtask

    initial begin
        logic was_load, was_freeze;
        if (!$value$plusargs("seed=%d", seed) || !$value$plusargs("cycles=%d", cycles)) begin
            $display("missing plusargs");
            $fatal(1);
        end
        mismatches = 0; regime_left = 0;
        flag_count = 0; both_count = 0; load_count = 0; freeze_count = 0; hold_count = 0; off_count = 0;
        gain_change_count = 0; step_count = 0; integral_high_count = 0;
        integral_low_count = 0; fine_low_count = 0; fine_high_count = 0; middle_count = 0; reset_count = 0;
        new_regime;
        #10 reset_n = 1'b1;
        for (cycle = 0; cycle < cycles; cycle = cycle + 1) begin
            @(posedge ref_clk);
            #1;
            kp_before = kp;
            ki_before = ki;
            drive;
            was_load = load;
            was_freeze = freeze;

            // an asynchronous reset now and then, released before the edge
            if (draw(5000) == 0) begin
                reset_n = 1'b0;
                #1 reset_n = 1'b1;
                reset_count = reset_count + 1;
                compare;
            end

            @(negedge ref_clk);
            #1;
            compare;
            count(was_load, was_freeze);
        end
        $display("cycles %0d mismatches %0d", cycles, mismatches);
        $display("coverage flag %0d both %0d load %0d freeze %0d hold %0d off %0d gain_change %0d step %0d integral_high %0d integral_low %0d fine_low %0d fine_high %0d middle %0d reset %0d",
                 flag_count, both_count, load_count, freeze_count, hold_count, off_count,
                 gain_change_count, step_count, integral_high_count, integral_low_count, fine_low_count,
                 fine_high_count, middle_count, reset_count);
        $finish;
    end

endmodule
"""


# ------------------------------------------------------------------ run and parse

def parse(text):
    """Cycle count, mismatch count and coverage counts from the bench output."""
    result = re.search(r"^cycles (\d+) mismatches (\d+)$", text, re.MULTILINE)
    coverage = re.search(r"^coverage((?: \w+ \d+)+)$", text, re.MULTILINE)
    if result is None or coverage is None:
        raise ValueError("no result lines in the bench output")
    fields = coverage.group(1).split()
    counts = {name: int(value) for name, value in zip(fields[0::2], fields[1::2])}
    missing = [name for name in COVERAGE if name not in counts]
    if missing:
        raise ValueError(f"coverage lacks {', '.join(missing)}")
    return int(result.group(1)), int(result.group(2)), counts


def simulate(folder, sources, cycles, seed):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    for source in sources:
        if not source.is_file():
            pytest.fail(f"{source} does not exist")
    bench = folder / "pi_filter_equivalence.sv"
    bench.write_text(TESTBENCH)
    build = subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                            "--top-module", "pi_filter_equivalence", "-Mdir", "obj", "-o", "bench",
                            *map(str, sources), str(bench)], cwd=folder, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout[-2000:] + build.stderr[-2000:]
    run = subprocess.run([str(folder / "obj" / "bench"), f"+seed={seed}", f"+cycles={cycles}"], cwd=folder,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def test_retimed_filter_matches_the_reference_every_cycle(tmp_path):
    output = simulate(tmp_path, SOURCES, CYCLES, SEED)
    cycles, mismatches, counts = parse(output)
    assert cycles == CYCLES
    assert mismatches == 0, output
    thin = {name: counts[name] for name in COVERAGE if counts[name] < 5}
    assert not thin, f"stimulus too thin: {thin}"


def test_a_rounding_slip_is_caught(tmp_path):
    # Rounding at 511 instead of 512 differs only when the dropped bits are
    # exactly one half, so the bench must reach that case.
    mutant = tmp_path / "pi_filter.sv"
    text = (ROOT / "rtl" / "pi_filter.sv").read_text()
    assert "12'd512" in text
    mutant.write_text(text.replace("12'd512", "12'd511"))
    output = simulate(tmp_path, [ROOT / "rtl" / "khuren_pkg.sv", mutant, REFERENCE], 20_000, SEED)
    _, mismatches, _ = parse(output)
    assert mismatches > 0


# ------------------------------------------------------------------ parser

def test_parse_reads_the_summary():
    text = ("cycles 10 mismatches 2\ncoverage " + " ".join(f"{name} {n}" for n, name in enumerate(COVERAGE)) + "\n")
    cycles, mismatches, counts = parse(text)
    assert (cycles, mismatches) == (10, 2)
    assert counts["flag"] == 0 and counts["reset"] == len(COVERAGE) - 1


@pytest.mark.parametrize("text", [
    "",
    "cycles 10 mismatches 0\n",
    "cycles ten mismatches 0\ncoverage flag 1\n",
    "cycles 10 mismatches 0\ncoverage flag 1 both 2\n",
])
def test_parse_rejects_missing_or_garbled_output(text):
    with pytest.raises(ValueError):
        parse(text)
