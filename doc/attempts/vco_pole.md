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

## Mismatch attempt 2

The vco deck now has 80 ns levels, and its delay on the third cut reads 2.71 / 2.35 / 2.91 ns
at tt / ss_cold / ff_hot (README, CI run of 4a86e87). We reran tt and ff_hot on a clean copy of
the tree with the same command and got the same figures. Mismatch attempt 2
(doc/attempts/vco_mismatch.md) reads longer at every corner, with the codes 14, 24 and 6:

| Cell | tt | ss_cold | ff_hot | Pole at tt |
| --- | --- | --- | --- | --- |
| third cut, 80 ns levels | 2.71 ns | 2.35 ns | 2.91 ns | 58.7 MHz |
| mismatch attempt 2 | 2.83 ns | 2.39 ns | 3.55 ns | 56.2 MHz |

The 63 % points of the two nodes, read from the same runs' tables:

| Run | PB | NB |
| --- | --- | --- |
| third cut, tt | 2.12 ns | 2.71 ns |
| attempt 2, tt | 2.16 ns | 2.83 ns |
| third cut, ff_hot, code 7 | 2.30 ns | 2.91 ns |
| third cut, ff_hot, code 6 | 2.63 ns | 3.29 ns |
| attempt 2, ff_hot, code 6 | 2.46 ns | 3.54 ns |

The NB step for 50 mV at the pin is only about 20 mV, and the running ring puts about 3 mV of
ripple on it, so its 63 % crossing moves with the ring's phase at the step. An AC analysis of
the same cells with the ring held (bias and one VCO, VIN driven through 4 kOhm, group delay of
the current in a ring-stage-sized probe at 10 MHz) separates the cell from that ripple:

| Corner | PB, third cut | PB, attempt 2 | NB, third cut | NB, attempt 2 |
| --- | --- | --- | --- | --- |
| tt, code 14 | 2.10 ns | 2.16 ns | 2.87 ns | 2.92 ns |
| ff_hot, code 7 | 2.41 ns | 2.44 ns | 3.19 ns | 3.22 ns |

By that analysis the cell adds 0.03 to 0.06 ns. Most of the ff_hot difference in the bench
figure comes from the code. Attempt 2 moves the ff code from 7 to 6, and the third cut run at
ff_hot with code 6 (tb/vco.py's table edited in a scratch copy, same command) reads 3.29 ns,
against 3.55 ns for attempt 2 at the same code. With equal codes, attempt 2 reads 0.12 ns
longer at tt and 0.26 ns longer at ff_hot. At ss_cold its code moved too (23 to 24), and it
reads 0.04 ns longer. The AC analysis gives the cell 0.03 to 0.06 ns of that, and we have not
separated the rest.

The AC deck ran from a scratch folder under build/ and is not in the repository. The row stays
missed by about a factor of four, and attempt 2 counts as lengthening the delay.
