* ==============================================================================
* coil.sp: centre-tapped tank coil, pi model
* ==============================================================================
* The kit has no inductor model, so the coil is a lumped pi fitted to
* 1.2 nH differential and Q 11 at 4 GHz. It stays outside every drawn cell.

.subckt coil p n ct

* winding halves
Lp     p    p_mid   0.59n
Rp     p_mid ct     1.27
Ln     ct   n_mid   0.59n
Rn     n_mid n      1.27

* interwinding
Cpn    p    n       6f

* substrate shunts
Coxp   p    subp    35f
Rsubp  subp 0       300
Coxn   n    subn    35f
Rsubn  subn 0       300

.ends coil
