# Fine array: code buffers off the site grid

Two code buffers of different widths share a vdd rail in each window of the centre column. Centred on the column, their rail contacts fell out of step and came 0.08 um apart (Cnt.b). The buffers are now placed on the 0.48 um site grid, so the contacts of a shared rail line up.
