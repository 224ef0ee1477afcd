# Regulator: no start-up with the reference on vdda

The reference comes from the bias block, which runs on vdda. With en asserted and vdda at 0 the first regulator settled at 0.17 V (schematic, tt), because vref was 0, fb sat above it and the amplifier held the pass device off.
A 40 uA start-up current from vin now lifts the first-stage output and the gate driver. In the first design a transistor on vref took it away near vdda = 1 V; the amplifier then had to slew its 38 pF lead-lag capacitor with a few microamperes and vdda sagged for about 3 us. The third design hands over with an NMOS on fb and a 10 kohm source resistor, near vdda = 2 V.
An earlier version pulled the pass gate down directly. It either drove vdda past 2.4 V before the amplifier could respond, or, made weaker, could not lift a 125 ohm load.
