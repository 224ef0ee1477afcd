# Fine array: the minimum MIM fails MIM.f

The unit MIMs were first drawn 1.14 um square, the smallest width of the kit. That is 1.2996 um2, and the kit's full deck (MIM.f) asks for at least 1.3 um2 a device, so all 508 unit MIMs were flagged. The unit MIMs are now 1.15 um by 1.14 um in the layout and in the schematic, which adds 0.9% to every unit MIM and keeps the bit weights binary.
