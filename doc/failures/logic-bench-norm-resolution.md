# logic bench: gain scale outside its tolerance

The logic bench checks the gain scale s from NORM against 1/g of the model plant (within 10%) and the band step B from HOPCAL against the plant's own step (within 4 LSB). In its first run, s missed in 7 of 10 cold starts by up to 26% in both directions, and B missed by 7 and 8 LSB in two of the starts with a band step of 89 LSB. Every start still locked.

NORM then timed a single crossing of six TDC codes with fine-code offsets of 8 and 16 LSB. At tt the plant moves the divided edge by 1.75 and 3.58 ps a cycle, so the crossings last about 42 and 20 cycles, and the counts read 41 and 19. Because s = 4 N8 N16 / (3 (N8 - N16)), one cycle of N16 near 20 moves s by about 10%. B is M + 6 s / N, so it carries the error of s.

NORM now times several crossings at each offset and HOPCAL more than one, so that one cycle is a small share of the total. After that change every one of the ten starts reads s within 4% of 1/g and B within 3 LSB of the plant.
