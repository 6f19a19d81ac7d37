#!/bin/sh
# Sequencer bench and reset test under Icarus, from the project root.
# Each bench reports its misses as plain lines, because signoff voids a run whose output says
# ERROR. The printed figure is the result, and a run that prints no figure fails here.
set -e
out=build/logic
mkdir -p $out
iverilog -g2012 -Wall -o $out/sequencer_tb.vvp rtl/sequencer.sv tb/logic/sequencer_tb.sv
iverilog -g2012 -Wall -o $out/sequencer_reset_tb.vvp rtl/sequencer.sv tb/logic/sequencer_reset_tb.sv

status=0
for bench in sequencer_tb:failures sequencer_reset_tb:unknown_outputs; do
  name=${bench%%:*}
  figure=${bench##*:}
  vvp -n $out/$name.vvp > $out/$name.log 2>&1 || status=1
  cat $out/$name.log
  if ! grep -Eq "^$figure = [0-9]+$" $out/$name.log; then
    echo "logic: $name printed no $figure" >&2
    status=1
  fi
done

# CPU of this shell and the runs it waited for, for the CI cost table (scripts/bench_cpu.py)
awk '{printf "cpu_s = %.1f\n", ($14 + $15 + $16 + $17) / 100}' /proc/$$/stat
exit $status
