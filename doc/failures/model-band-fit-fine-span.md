# Model band fit gave every fine bit 420 kHz too much

With the drawn banks extracted, the model bench at fast left one of three cold starts unlocked after 12,500 cycles and read 1.64 ps of jitter (run build/v1/model_fast). The band fit 1/f^2 = a + S + kappa S^2 took the fine bits as capacitance that adds the same amount at every coarse code. The extracted fine array spans 27.7 MHz at coarse code 0 and 13.4 MHz at code 63 at fast, a ratio of 2.1 where a fixed capacitance gives about 1.55, because the varactors' large-signal capacitance follows the tank swing. The least-squares fit met that by giving each fine bit 420 kHz more than its single-bit run, so bit 0 weighed five steps and every carry became a large step. The fit now scales the fine part by 1 + lambda C, with C the coarse part. At fast the held-out error fell from 0.79 to 0.51 MHz, the fine weights came out binary within 11%, and the three cold starts locked within 49.5 us with 0.41 ps of jitter (estimate, run build/v1/model2_fast).

At tt the fit with lambda still gave bit 6 only 51 times bit 0, where the single-bit runs read 69 times, so the model's array fell at the carry into bit 6 and one cold start stayed in HOPCAL until its limit (run build/v1/model2_tt). The model now takes the fine weights from the single-bit runs in the target band, which the bench already makes, and keeps the fit for the band edges.
