* fine_ac.sp: fine array capacitance, loss and tank frequency per code
* ==============================================================================
* fine_ac.sp: fine array capacitance, loss and tank frequency per code
* ==============================================================================
* The corner header, the standard cells and fine_array.sp are placed ahead of
* this deck by run_fine.py.

* ---------------------------------------------------------------- supplies
Vvdd   vdd    0  dc {vdd}

* ---------------------------------------------------------------- code lines
Vf0    f0     0  dc 0
Vf1    f1     0  dc 0
Vf2    f2     0  dc 0
Vf3    f3     0  dc 0
Vf4    f4     0  dc 0
Vf5    f5     0  dc 0
Vf6    f6     0  dc 0

* ---------------------------------------------------------------- array alone
* Ideal ports at the tank common mode, driven 0.5 V each side in antiphase.
Vap    ap     0  dc {vreg} ac 0.5
Van    an     0  dc {vreg} ac 0.5 180
Xarr   ap an f0 f1 f2 f3 f4 f5 f6 vdd 0 fine_array

* ---------------------------------------------------------------- stand-in tank
* Coil pi model, a MIM for the rest of the tank and a second array, fed by a
* differential test current.
Xcoil  tp tn  tct   coil
Vct    tct    0  dc {vreg}
Xrestp tp     0  cap_cmim w=40.3u l=40.3u
Xrestn tn     0  cap_cmim w=40.3u l=40.3u
Xtank  tp tn  f0 f1 f2 f3 f4 f5 f6 vdd 0 fine_array
Itest  tn     tp dc 0 ac 1

.control
set wr_singlescale
op
let supply = v(vdd)
set vddvalue = $&supply
destroy all
let omega = 2*pi*4e9
let code = 0
while code < 128

  * code lines
  let high = (floor(code/1)  - 2*floor(code/2))  * $vddvalue
  alter Vf0 dc = $&high
  let high = (floor(code/2)  - 2*floor(code/4))  * $vddvalue
  alter Vf1 dc = $&high
  let high = (floor(code/4)  - 2*floor(code/8))  * $vddvalue
  alter Vf2 dc = $&high
  let high = (floor(code/8)  - 2*floor(code/16)) * $vddvalue
  alter Vf3 dc = $&high
  let high = (floor(code/16) - 2*floor(code/32)) * $vddvalue
  alter Vf4 dc = $&high
  let high = (floor(code/32) - 2*floor(code/64)) * $vddvalue
  alter Vf5 dc = $&high
  let high = (floor(code/64) - 2*floor(code/128)) * $vddvalue
  alter Vf6 dc = $&high

  * array admittance per side at 4 GHz
  ac lin 1 4e9 4e9
  let cside = -imag(i(Vap) - i(Van)) / omega
  let gside = -real(i(Vap) - i(Van))
  set cvalue = $&cside
  set gvalue = $&gside
  destroy all

  * tank resonance
  ac lin 241 3.76e9 4.24e9
  let ztank = imag(v(tp) - v(tn))
  meas ac fres when ztank=0 fall=1
  echo row $&code $cvalue $gvalue $&fres
  destroy all
  let code = code + 1
end
.endc

.end
