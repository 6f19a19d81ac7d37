# V-to-F delay against the 200 MHz pole

The plan asks for a V-to-F pole of at least 200 MHz, a delay of about 0.8 ns. The vco bench
prints the delay from the VCO input pin (50 % of its step) to 63 % of the slower of the PB and
NB steps for a 50 mV step at the 27 C code, and the pole as 1 / (2 pi delay). Each entry below
is `signoff sim signoff/norsigma.toml vco --corner C --samples 0 -j 1` on the schematic.

| Cell | tt | ss_cold | ff_hot | Pole at tt |
| --- | --- | --- | --- | --- |
| third cut (CI run of commit 20f2b0c) | 3.19 ns | 2.35 ns | 3.56 ns | 50 MHz |
| mismatch attempt 1 (doc/attempts/vco_mismatch.md) | 2.99 ns | not run | 3.25 ns | 53.2 MHz |

Mismatch attempt 1 leaves the PB node's gates as they were, and its XMOS drain is narrower
(5 against 8 um), so the delay at tt came out 0.2 ns shorter. In that run PB reached 63 % of its
step 2.18 ns after the pin and NB 2.99 ns, so NB, which follows PB through XMPC, sets the
figure. The row stays missed by about a factor of four.
