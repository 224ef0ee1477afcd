# Model agreement at fast misses by 0.2%

With the 1.5-cycle loop delay the loop bench at fast printed step_mismatch_pct 20.21 against a limit of 20, with codes_agree_cycles 3 (run build/run/modelhelper/loop_fast). At tt and slow it read 14.42 and 14.01, with 11 and 10 cycles of equal codes. At fast the deck's own TDC decisions sit 0.98 ps from the tdc bench's edges (tdc_loop_shift_ps), and the codes of deck and model part after the third cycle, so the two quantized loops follow different decisions from the start. The cause of the early parting has not been traced.
