# Loop near full scale

The loop rows run at -0.5, 0 and +0.5 FS. Near full scale one VCO runs close to 15 edges a clock
and the other close to none, so the loop was also run once at -0.9 and +0.9 FS at the two
extreme corners. These runs are recorded here and are not part of CI. They come from
`make loop-extremes`, which runs
`signoff sim signoff/norsigma.toml loop --corner C --at vin=-0.9,0.9 --samples 0 -j 2` at
ss_cold and ff_hot, with the extracted frontend, the second-cut VCO and the trim word at code 16.

| Figure | Limit of the loop rows | ss_cold -0.9 | ss_cold +0.9 | ff_hot -0.9 | ff_hot +0.9 |
| --- | --- | --- | --- | --- | --- |
| code mean | | -8.828 | 8.813 | -9.094 | 9.078 |
| mean-code error (% FS) | 3 | 1.72 | 1.88 | 0.94 | 0.78 |
| code rms about the mean | | 0.49 | 0.56 | 0.49 | 0.57 |
| smallest count of either VCO in a clock | at least 1 | 1 | 1 | 2 | 2 |
| largest count of either VCO in a clock | at most 14 | 11 | 11 | 12 | 12 |
| settle window against final mean (% FS) | 3 | 0.16 | 0.94 | 0 | 0.47 |
| common VCO frequency in the loop (MHz) | | 18.7 | 18.8 | 24.5 | 24.5 |
| VDD current (mA) | | 0.61 | 0.61 | 1.33 | 1.33 |

The loop converts at +/-0.9 FS at both corners. At ss_cold the slow VCO reaches a count of 1,
the edge of the range that the count rows allow, because the common frequency at code 16 is
18.7 MHz there and the ring stops below about VCM - 150 mV. The trimmed code (23 at ss) would
center the common frequency near 25 MHz and leave more room.
