# bias: soft-enable resistor in rhigh

The first soft enable used rhigh for xrg (71 kohm). At tt, slow and fast every output settled to 1% within 0.86 to 0.99 us of en, but at the crossings the time followed the temperature coefficient of rhigh (about -2300 ppm/K). At slow_cold and ff_wcs (-40 C, wcs passives) the settling took 1.45 and 1.52 us, at the limit of the BIAS state, while at fast_hot_low and ss_bcs (125 C) the ramp shrank to 0.07 to 0.35 us.

Fix: xrg is rppd, whose coefficient is about 170 ppm/K. The settling then stays from 0.71 to 0.97 us over the three corners and the four crossings (schematic, vdda from a source). xrd, which only sets when xmby shorts xrg, stays rhigh, because a 1 Mohm rppd would be 1.9 mm long. xmby closes 0.75 to 2.45 us after en (late below g by 0.7 V), when g is already within 1 mV of x, so its closing adds no step.
