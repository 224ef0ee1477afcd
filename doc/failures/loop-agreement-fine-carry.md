# Step mismatch above 20% at fast on the extracted banks

On the extracted banks the loop bench at fast read step_mismatch_pct = 20.59 (run build/v1/loop_fast). The deck moved the fine code from 81 down across the carry into bit 6, where the drawn array steps 0.5 LSB light at fast, while the model took every fine step equal to the slope at the preset. The model now takes bits 0 to 5 binary at that slope and bit 6 from the runs at fine codes 48 and 64 that the bench already makes, so the carry step is the deck's own. Replayed on the same waveforms, the figure reads 11.7, 4.1 and 16.0% at tt, slow and fast. A variant with bits 0 to 3 scaled from bit 4 (code 80 against 64) read 17.7% at tt and was not kept.
