* fine_tran.sp: fine array code edges under a 4 GHz tank swing
* ==============================================================================
* fine_tran.sp: fine array code edges under a 4 GHz tank swing
* ==============================================================================
* run_fine.py places the corner header, the cells, the array, the plan
* parameters and the code-line sources ahead of this deck. The code lines are
* ideal 50 ps edges, as a logic output would give.

* ---------------------------------------------------------------- supplies
Vvdd   vdd    0  dc {vdd}

* ---------------------------------------------------------------- tank drive
* The tank is replaced by ideal ports swinging in antiphase about vreg, so the
* first harmonic of the port current gives the array capacitance per cycle.
* The 2f0 common mode of the oscillating tank is added in series, with its
* minimum at the differential peaks as in the DCO.
Vtp    tp     tcm  dc 0 sin(0 {swing}  {drive})
Vtn    tn     tcm  dc 0 sin(0 {-swing} {drive})
Vcm    tcm    0  dc {vreg} sin({vreg} {common} {2*drive} 0 0 90)
Xarr   tp tn f0 f1 f2 f3 f4 f5 f6 vdd 0 fine_array

.options method=trap
.tran {tstep} {tstop} 0 {tstep}

.control
set wr_singlescale
run
wrdata fine_tran.txt i(Vtp) i(Vtn) v(tp) v(tn) v(xarr.ch0) v(xarr.ch1) v(xarr.ch2) v(xarr.ch3) v(xarr.ch4) v(xarr.ch5) v(xarr.ch6) v(xarr.vb) v(xarr.gp0) v(xarr.gp6)

* worst thin-oxide voltage over every varactor terminal pair
let oxide = 0
foreach side p n
  foreach bit 0 1 2 3 4 5 6
    let across = vecmax(abs(v(xarr.g$side$bit) - v(xarr.ch$bit)))
    let oxide = (across + oxide + abs(across - oxide)) / 2
    let across = vecmax(abs(v(xarr.g$side$bit)))
    let oxide = (across + oxide + abs(across - oxide)) / 2
  end
end
echo oxide_max = $&oxide
.endc

.end
