# ==============================================================================
# serial.tcl: one thread for the clock tree and global routing stages
# ==============================================================================

# Timing repair is serial, and the idle timer threads spin beside it, so these
# stages take twice the CPU time with two threads and finish no sooner.
set_thread_count 1
