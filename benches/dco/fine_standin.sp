* ==============================================================================
* fine_standin.sp: fixed stand-in for the fine array
* ==============================================================================
* Used only while circuits/fine_array.sp is missing. It gives the array's
* mid-code load and no tuning.

.subckt fine_array tank_p tank_n f0 f1 f2 f3 f4 f5 f6 vdd vss
Xcp     tank_p  vss     cap_cmim w=6.2u l=6.2u      ; 60 fF
Xcn     tank_n  vss     cap_cmim w=6.2u l=6.2u
.ends fine_array
