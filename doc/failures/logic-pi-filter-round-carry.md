# logic: rounding carry of the retimed integrator dropped a bit

The retimed filter rounds the integrator increment from the carry-save pair of error times Ki. The low ten bits of both halves and the rounding constant 512 were first added in eleven bits, but the sum reaches 2558, so its top carry was lost and the integrator came out 2 LSB (of 2^-13 fine LSB) low in rare cycles.

The equivalence test against the direct form found it after 17,318 cycles. The sum is now twelve bits wide, and the carry of 0 to 2 goes into the low bits of the increment.
