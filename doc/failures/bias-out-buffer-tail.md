# out_buffer: HBT tail mirror

The first out_buffer used an npn13G2 diode and a 40-unit npn13G2 tail. Forty-one bases hang on the 100 uA diode, so the tail current followed the HBT current gain. It fell to 3.5 mA at the slow corner, where the gain drops to about 210, and rose to 4.4 mA at fast-and-hot through the Early effect. The tail Vce also reached 1.605 V at fast-and-hot, above the 1.6 V limit.

The tail mirror is now a sg13_hv_nmos diode and tail at 1:39, which draws no base current and holds the tail between 3.9 and 4.2 mA at every corner. The pair and its loads stay npn13G2 and kit resistors, and with no HBT in the tail the worst DC Vce is that of the pair, about 1.1 V.
