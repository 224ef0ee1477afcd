# logic: prefix adders of the PI filter mapped back to ripple carries

The PI filter forms eleven candidate codes and integrator sums in carry-save form, each closed by one carry-propagate adder. With the adders written as plain sums, or even as explicit Kogge-Stone trees, a Yosys and OpenSTA estimate at the slow library (1.08 V, 125 °C, run pi_small) showed chains of alternating a21oi and o21ai cells through every adder, about 0.22 ns a bit, and the filter alone missed setup by 4.9 ns although it had half the cells of the previous form.

The cause is technology mapping. ABC recovers area over choice nodes, and a carry c(i) can always be rebuilt from the neighbouring carry c(i-1), so every prefix tree folds into a ripple chain. The delay target given to ABC does not prevent it: a 34-bit three-input adder mapped with -D 500, 3000 and 8000 gave the same netlist and the same path.

The group generate and propagate signals over eight bits of every adder now carry the keep attribute, so mapping cannot cross them and a carry can ripple through at most one group of eight. A test adder kept this way closed its path in 3.1 ns instead of 7.1 ns, at about 1.5 times the cells of the ripple adder. Keeping every prefix level was as fast but doubled the adder cells, because each kept node needs a driver of true polarity.
