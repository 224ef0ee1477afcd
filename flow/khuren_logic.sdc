# ==============================================================================
# khuren_logic.sdc: timing constraints of the PLL logic
# ==============================================================================

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
create_clock -name ref_clk -period 8.0 [get_ports ref_clk]
create_clock -name div_clk -period 8.0 [get_ports div_clk]

# div_clk is DCO/32 and has no phase relation to ref_clk until lock. Its
# counters cross into ref_clk as Gray code through two-flop synchronisers.
set_clock_groups -asynchronous -group ref_clk -group div_clk

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------
# Every budget counts from the mean arrival of ref_clk at the registers, which
# is 0 until the tree is built. Every register takes the falling edge, so the
# arrival is added as a number. A session that holds both corners takes the
# late arrival from the slow one and the early arrival from the fast one.
source /opt/signoff/sdc.tcl

proc port_latency {clock corner} {
    if {[catch {mean_clock_arrival $clock} latency]} {
        set latency [mean_clock_arrival $clock $corner]
    }
    return $latency
}

set ::late_latency      [port_latency ref_clk slow]
set ::early_latency     [port_latency ref_clk fast]
set ::div_late_latency  [port_latency div_clk slow]
set ::div_early_latency [port_latency div_clk fast]

proc port_input {delay ports} {
    set_input_delay -clock ref_clk -max [expr {$delay + $::late_latency}] $ports
    set_input_delay -clock ref_clk -min [expr {$delay + $::early_latency}] $ports
}

proc port_output {edge max min ports} {
    set_output_delay -clock ref_clk {*}$edge -max [expr {$max - $::late_latency}] $ports
    set_output_delay -clock ref_clk {*}$edge -min [expr {$min - $::early_latency}] $ports
}

# ------------------------------------------------------------------------------
# TDC inputs
# ------------------------------------------------------------------------------
# The TDC launches on the rising edge and the logic samples on the falling one.
port_input 1.2 [get_ports {q[*] early late}]

# ------------------------------------------------------------------------------
# Register bus and enable
# ------------------------------------------------------------------------------
# The bus master runs on the rising edge and is allowed 1 ns on each side, so
# writes have half a cycle less 1 ns and reads from the falling-edge registers
# the same.
port_input 1.0 [get_ports {reg_addr[*] reg_wdata[*] reg_we en}]
port_output {} 1.0 0.0 [get_ports {reg_rdata[*]}]

# ------------------------------------------------------------------------------
# Codes and enables
# ------------------------------------------------------------------------------
# Every output launched on the falling edge must be valid 1.5 ns after it.
set code_outputs [get_ports {coarse[*] fine[*] dither[*] regulator_en bias_en dco_en \
                             div_rst_n locked lost_lock cal_fail}]
port_output -clock_fall 6.5 0.0 $code_outputs

# ref_lost is launched on the rising edge of div_clk, which keeps running
# while the reference is away, and has the same 1.5 ns of valid time.
set_output_delay -clock div_clk -max [expr {6.5 - $::div_late_latency}] [get_ports ref_lost]
set_output_delay -clock div_clk -min [expr {0.0 - $::div_early_latency}] [get_ports ref_lost]

# ------------------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------------------
# The Johnson state of tspc_div8 enters through two-flop synchronisers.
set_false_path -from [get_ports {j[*]}]

# pgood comes from the regulator on its own timing and enters through a
# two-flop synchroniser.
set_false_path -from [get_ports pgood]

# rst_n only clears the reset synchroniser, whose output is timed.
set_false_path -from [get_ports rst_n]
