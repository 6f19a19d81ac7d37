# Loop near full scale

The loop rows run at -0.5, 0 and +0.5 FS. Near full scale one VCO runs close to 15 edges a clock
and the other close to none, so the loop was also run once at -0.9 and +0.9 FS at the two
extreme corners. These runs are recorded here and are not part of CI. They come from
`make loop-extremes`, which runs
`signoff sim signoff/norsigma.toml loop --corner C --at vin=-0.9,0.9 --samples 0 -j 2` at
ss_cold and ff_hot, with the extracted frontend, the third-cut VCO (commit 20f2b0c) and the trim
word at code 16.

| Figure | Limit of the loop rows | ss_cold -0.9 | ss_cold +0.9 | ff_hot -0.9 | ff_hot +0.9 |
| --- | --- | --- | --- | --- | --- |
| code mean | | -8.828 | 8.828 | -9.063 | 9.063 |
| mean-code error (% FS) | 3 | 1.72 | 1.72 | 0.63 | 0.63 |
| code rms about the mean | | 0.72 | 0.86 | 0.95 | 0.83 |
| smallest count of either VCO in a clock | at least 1 | 0 | 0 | 4 | 4 |
| largest count of either VCO in a clock | at most 14 | 10 | 10 | 14 | 14 |
| settle window against final mean (% FS) | 3 | 1.41 | 2.03 | 0.63 | 0.31 |
| common VCO frequency in the loop (MHz) | | 17.4 | 17.4 | 29.6 | 29.5 |
| VDD current (mA) | | 0.61 | 0.61 | 1.37 | 1.37 |

The loop converts at +/-0.9 FS at both corners, but at ss_cold the slow VCO gives no edge in
some clocks, below the count rows' limit of 1. With code 16 the common frequency there is
17.4 MHz, and the third-cut ring stops below about VCM - 170 mV at ss_cold. On the second-cut
VCO the same runs gave a smallest count of 1 at 18.7 MHz. The trimmed code (23 at ss) centres
the common frequency near 22 MHz at ss_cold and leaves more room. At ff_hot the fast VCO reaches
14 edges a clock, the top of the range that the count rows allow.
