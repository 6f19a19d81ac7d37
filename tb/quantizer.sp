quantizer block bench: ctrl and one quantizer on a synthetic 15-stage ring

* includes and options
.include $ROOT/cells/quantizer.spice
.option method=gear

* parameters
.param fring=26.3e6
.param tring={1/fring}
.param tedge=150p
.param rphase=1k

* supply, clock and sequencer outputs
* ENIN rises just after a CLKIN rising edge, as from the sequencer, and falls
* in a high phase near the end to enter power-down asynchronously
vdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 5n 80p 80p 4.92n 10n)
rclk clksrc clkin 200
ven ensrc 0 pwl(0 0 45.3n 0 45.35n {vdd} 467n {vdd} 467.05n 0)
ren ensrc enin 100
vclamp clampsrc 0 pwl(0 {vdd} 145.3n {vdd} 145.35n 0)
rclamp clampsrc clampin 100

* ring phases, node k+1 is node k inverted one stage delay later (30 stage delays a period)
* the ring is held low while the core is powered down, as the VCO is stopped then
vrun run 0 pwl(0 0 40n 0 40.2n 1 470n 1 470.2n 0)
vph0 phs0 0 pulse(0 {vdd} {tring*(0/30)} {tedge} {tedge} {tring/2-tedge} {tring})
bph0 phg0 0 v=v(phs0)*v(run)
rph0 phg0 ph0 {rphase}
vph1 phs1 0 pulse(0 {vdd} {tring*(1/30+0.5)} {tedge} {tedge} {tring/2-tedge} {tring})
bph1 phg1 0 v=v(phs1)*v(run)
rph1 phg1 ph1 {rphase}
vph2 phs2 0 pulse(0 {vdd} {tring*(2/30)} {tedge} {tedge} {tring/2-tedge} {tring})
bph2 phg2 0 v=v(phs2)*v(run)
rph2 phg2 ph2 {rphase}
vph3 phs3 0 pulse(0 {vdd} {tring*(3/30+0.5)} {tedge} {tedge} {tring/2-tedge} {tring})
bph3 phg3 0 v=v(phs3)*v(run)
rph3 phg3 ph3 {rphase}
vph4 phs4 0 pulse(0 {vdd} {tring*(4/30)} {tedge} {tedge} {tring/2-tedge} {tring})
bph4 phg4 0 v=v(phs4)*v(run)
rph4 phg4 ph4 {rphase}
vph5 phs5 0 pulse(0 {vdd} {tring*(5/30+0.5)} {tedge} {tedge} {tring/2-tedge} {tring})
bph5 phg5 0 v=v(phs5)*v(run)
rph5 phg5 ph5 {rphase}
vph6 phs6 0 pulse(0 {vdd} {tring*(6/30)} {tedge} {tedge} {tring/2-tedge} {tring})
bph6 phg6 0 v=v(phs6)*v(run)
rph6 phg6 ph6 {rphase}
vph7 phs7 0 pulse(0 {vdd} {tring*(7/30+0.5)} {tedge} {tedge} {tring/2-tedge} {tring})
bph7 phg7 0 v=v(phs7)*v(run)
rph7 phg7 ph7 {rphase}
vph8 phs8 0 pulse(0 {vdd} {tring*(8/30)} {tedge} {tedge} {tring/2-tedge} {tring})
bph8 phg8 0 v=v(phs8)*v(run)
rph8 phg8 ph8 {rphase}
vph9 phs9 0 pulse(0 {vdd} {tring*(9/30+0.5)} {tedge} {tedge} {tring/2-tedge} {tring})
bph9 phg9 0 v=v(phs9)*v(run)
rph9 phg9 ph9 {rphase}
vph10 phs10 0 pulse(0 {vdd} {tring*(10/30)} {tedge} {tedge} {tring/2-tedge} {tring})
bph10 phg10 0 v=v(phs10)*v(run)
rph10 phg10 ph10 {rphase}
vph11 phs11 0 pulse(0 {vdd} {tring*(11/30+0.5)} {tedge} {tedge} {tring/2-tedge} {tring})
bph11 phg11 0 v=v(phs11)*v(run)
rph11 phg11 ph11 {rphase}
vph12 phs12 0 pulse(0 {vdd} {tring*(12/30)} {tedge} {tedge} {tring/2-tedge} {tring})
bph12 phg12 0 v=v(phs12)*v(run)
rph12 phg12 ph12 {rphase}
vph13 phs13 0 pulse(0 {vdd} {tring*(13/30+0.5)} {tedge} {tedge} {tring/2-tedge} {tring})
bph13 phg13 0 v=v(phs13)*v(run)
rph13 phg13 ph13 {rphase}
vph14 phs14 0 pulse(0 {vdd} {tring*(14/30)} {tedge} {tedge} {tring/2-tedge} {tring})
bph14 phg14 0 v=v(phs14)*v(run)
rph14 phg14 ph14 {rphase}

* device under test
xctrl vdd 0 clkin enin clampin clk en enb clamp clampb ctrl
xq vdd 0 clk en enb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 quantizer

* loads: the other quantizer's clock input and route, core enable and clamp gates,
* one RDAC driver and one CDAC inverter gate plus route on every output
cclk clk 0 30f
cen en 0 300f
cenb enb 0 300f
cclamp clamp 0 100f
cclampb clampb 0 100f
cd0 d0 0 20f
cd1 d1 0 20f
cd2 d2 0 20f
cd3 d3 0 20f
cd4 d4 0 20f
cd5 d5 0 20f
cd6 d6 0 20f
cd7 d7 0 20f
cd8 d8 0 20f
cd9 d9 0 20f
cd10 d10 0 20f
cd11 d11 0 20f
cd12 d12 0 20f
cd13 d13 0 20f
cd14 d14 0 20f

* saved nodes
.save v(vdd) v(clk) v(xq.ck) i(vdd) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14)
.save v(xq.a0) v(xq.b0) v(xq.e0) v(xq.xs0.x) v(xq.xs0.y) v(xq.xp0.x) v(xq.xp0.y) v(xq.xx0.ab) v(xq.xl0.l) v(xq.a1)
.save v(xq.b1) v(xq.e1) v(xq.xs1.x) v(xq.xs1.y) v(xq.xp1.x) v(xq.xp1.y) v(xq.xx1.ab) v(xq.xl1.l) v(xq.a2) v(xq.b2)
.save v(xq.e2) v(xq.xs2.x) v(xq.xs2.y) v(xq.xp2.x) v(xq.xp2.y) v(xq.xx2.ab) v(xq.xl2.l) v(xq.a3) v(xq.b3) v(xq.e3)
.save v(xq.xs3.x) v(xq.xs3.y) v(xq.xp3.x) v(xq.xp3.y) v(xq.xx3.ab) v(xq.xl3.l) v(xq.a4) v(xq.b4) v(xq.e4) v(xq.xs4.x)
.save v(xq.xs4.y) v(xq.xp4.x) v(xq.xp4.y) v(xq.xx4.ab) v(xq.xl4.l) v(xq.a5) v(xq.b5) v(xq.e5) v(xq.xs5.x) v(xq.xs5.y)
.save v(xq.xp5.x) v(xq.xp5.y) v(xq.xx5.ab) v(xq.xl5.l) v(xq.a6) v(xq.b6) v(xq.e6) v(xq.xs6.x) v(xq.xs6.y) v(xq.xp6.x)
.save v(xq.xp6.y) v(xq.xx6.ab) v(xq.xl6.l) v(xq.a7) v(xq.b7) v(xq.e7) v(xq.xs7.x) v(xq.xs7.y) v(xq.xp7.x) v(xq.xp7.y)
.save v(xq.xx7.ab) v(xq.xl7.l) v(xq.a8) v(xq.b8) v(xq.e8) v(xq.xs8.x) v(xq.xs8.y) v(xq.xp8.x) v(xq.xp8.y) v(xq.xx8.ab)
.save v(xq.xl8.l) v(xq.a9) v(xq.b9) v(xq.e9) v(xq.xs9.x) v(xq.xs9.y) v(xq.xp9.x) v(xq.xp9.y) v(xq.xx9.ab) v(xq.xl9.l)
.save v(xq.a10) v(xq.b10) v(xq.e10) v(xq.xs10.x) v(xq.xs10.y) v(xq.xp10.x) v(xq.xp10.y) v(xq.xx10.ab) v(xq.xl10.l) v(xq.a11)
.save v(xq.b11) v(xq.e11) v(xq.xs11.x) v(xq.xs11.y) v(xq.xp11.x) v(xq.xp11.y) v(xq.xx11.ab) v(xq.xl11.l) v(xq.a12) v(xq.b12)
.save v(xq.e12) v(xq.xs12.x) v(xq.xs12.y) v(xq.xp12.x) v(xq.xp12.y) v(xq.xx12.ab) v(xq.xl12.l) v(xq.a13) v(xq.b13) v(xq.e13)
.save v(xq.xs13.x) v(xq.xs13.y) v(xq.xp13.x) v(xq.xp13.y) v(xq.xx13.ab) v(xq.xl13.l) v(xq.a14) v(xq.b14) v(xq.e14) v(xq.xs14.x)
.save v(xq.xs14.y) v(xq.xp14.x) v(xq.xp14.y) v(xq.xx14.ab) v(xq.xl14.l) v(xq.cke) v(xq.ckeb) v(xq.ckd) v(xq.ck) v(clk)
.save v(en) v(enb) v(clamp) v(clampb) v(xctrl.enx) v(xctrl.clkx)

.control
set num_threads=1
* totals live in shell variables, as every run and linearize opens a new plot
set tot_pd = 0
set tot_err = 0
set tot_bit = 0
set tot_undef = 0
set tot_amb = 0
set tot_cum = 0
set tot_min = 99
set tot_max = -1

* three ring frequencies give about 7.9, 1.2 and 13.5 edges a clock
foreach fr 26.3e6 4.1e6 45.1e6
  alterparam fring=$fr
  reset
  tran 10p 560n 0 100p

  let vs = v(vdd)[0]
  let vh = vs/2
  let v20 = 0.2*vs
  let v80 = 0.8*vs

  * clock insertion delay from the CLKIN edge at 55 ns to the flip-flop clock
  meas tran tck when v(xq.ck)=$&vh rise=2
  let tdel = tck - 55.04n

  * supply current, running and in power-down with CLKIN still toggling
  meas tran iact avg i(vdd) from=100n to=450n
  meas tran ipd avg i(vdd) from=500n to=560n

  * clock edges at the flip-flops and at the ctrl output
  meas tran ckr trig v(xq.ck) val=$&v20 rise=10 targ v(xq.ck) val=$&v80 rise=10
  meas tran ckf trig v(xq.ck) val=$&v80 fall=10 targ v(xq.ck) val=$&v20 fall=10
  meas tran clr trig v(clk) val=$&v20 rise=10 targ v(clk) val=$&v80 rise=10
  meas tran clf trig v(clk) val=$&v80 fall=10 targ v(clk) val=$&v20 fall=10

  let tdel_s = tdel
  set tdel_v = "$&tdel_s"
  let idd_run_ua = -iact*1e6
  let idd_pd_ua = -ipd*1e6
  let ck_rise_ps = ckr*1e12
  let ck_fall_ps = ckf*1e12
  let clk_rise_ps = clr*1e12
  let clk_fall_ps = clf*1e12
  let clk_delay_ps = tdel*1e12
  echo "ring $fr Hz: idd_run_ua $&idd_run_ua, idd_pd_ua $&idd_pd_ua, ck edges $&ck_rise_ps $&ck_fall_ps ps, clk edges $&clk_rise_ps $&clk_fall_ps ps, insertion $&clk_delay_ps ps"
  set v_run = "$&idd_run_ua"
  set v_pd = "$&idd_pd_ua"
  set v_ckr = "$&ck_rise_ps"
  set v_ckf = "$&ck_fall_ps"
  set v_clr = "$&clk_rise_ps"
  set v_clf = "$&clk_fall_ps"

  linearize
  let vs = v(vdd)[0]
  let vh = vs/2
  let tdel = $tdel_v
  let nclk = 40
  let window = 200p
  let nodes_pd = $tot_pd
  let errors = $tot_err
  let bit_errors = $tot_bit
  let undefined_bits = $tot_undef
  let ambiguous_bits = $tot_amb
  let cum_error = $tot_cum
  let count_min = $tot_min
  let count_max = $tot_max
  let dt = time[1] - time[0]
  let t0 = time[0]

  * power-down state before enable and after the asynchronous disable
  foreach tp 35n 550n
    let jp = floor(($tp - t0)/dt + 0.5)
    foreach n xq.a0 xq.b0 xq.e0 xq.xs0.x xq.xs0.y xq.xp0.x xq.xp0.y xq.xx0.ab xq.xl0.l xq.a1 xq.b1 xq.e1 xq.xs1.x xq.xs1.y xq.xp1.x xq.xp1.y xq.xx1.ab xq.xl1.l xq.a2 xq.b2 xq.e2 xq.xs2.x xq.xs2.y xq.xp2.x xq.xp2.y xq.xx2.ab xq.xl2.l xq.a3 xq.b3 xq.e3 xq.xs3.x xq.xs3.y xq.xp3.x xq.xp3.y xq.xx3.ab xq.xl3.l xq.a4 xq.b4 xq.e4 xq.xs4.x xq.xs4.y xq.xp4.x xq.xp4.y xq.xx4.ab xq.xl4.l xq.a5 xq.b5 xq.e5 xq.xs5.x xq.xs5.y xq.xp5.x xq.xp5.y xq.xx5.ab xq.xl5.l xq.a6 xq.b6 xq.e6 xq.xs6.x xq.xs6.y xq.xp6.x xq.xp6.y xq.xx6.ab xq.xl6.l xq.a7 xq.b7 xq.e7 xq.xs7.x xq.xs7.y xq.xp7.x xq.xp7.y xq.xx7.ab xq.xl7.l xq.a8 xq.b8 xq.e8 xq.xs8.x xq.xs8.y xq.xp8.x xq.xp8.y xq.xx8.ab xq.xl8.l xq.a9 xq.b9 xq.e9 xq.xs9.x xq.xs9.y xq.xp9.x xq.xp9.y xq.xx9.ab xq.xl9.l xq.a10 xq.b10 xq.e10 xq.xs10.x xq.xs10.y xq.xp10.x xq.xp10.y xq.xx10.ab xq.xl10.l xq.a11 xq.b11 xq.e11 xq.xs11.x xq.xs11.y xq.xp11.x xq.xp11.y xq.xx11.ab xq.xl11.l xq.a12 xq.b12 xq.e12 xq.xs12.x xq.xs12.y xq.xp12.x xq.xp12.y xq.xx12.ab xq.xl12.l xq.a13 xq.b13 xq.e13 xq.xs13.x xq.xs13.y xq.xp13.x xq.xp13.y xq.xx13.ab xq.xl13.l xq.a14 xq.b14 xq.e14 xq.xs14.x xq.xs14.y xq.xp14.x xq.xp14.y xq.xx14.ab xq.xl14.l xq.cke xq.ckeb xq.ckd xq.ck clk en enb clamp clampb xctrl.enx xctrl.clkx d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
      let vn = v($n)[jp]
      if (vn gt 0.15*vs) and (vn lt 0.85*vs)
        let nodes_pd = nodes_pd + 1
        echo "power-down node not at a rail: $n at $tp"
      end
    end
    foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
      if v(d$k)[jp] gt 0.15*vs
        let nodes_pd = nodes_pd + 1
        echo "output d$k not low in power-down at $tp"
      end
    end
  end

  * compare every retimed bit with the ring sampled at the flip-flop clock
  * a bit whose phase crosses mid-supply within 200 ps of a sample is ambiguous, because
  * the flip-flop setup time moves its real sampling instant by 100 ps or more at ss
  let sprev = vector(15)*0
  let aprev = vector(15)*0
  let i = 0
  while i lt nclk
    let ts = 55.04n + tdel + i*10n
    let js = floor((ts - t0)/dt + 0.5)
    let jl = floor((ts - window - t0)/dt + 0.5)
    let jh = floor((ts + window - t0)/dt + 0.5)
    let jr = floor((ts + 12.5n - t0)/dt + 0.5)
    let got = 0
    let expect = 0
    let amb = 0
    let bad = 0
    foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
      let sk = v(ph$k)[js] gt vh
      let ak = (v(ph$k)[jl] gt vh) ne (v(ph$k)[jh] gt vh)
      let dv = v(d$k)[jr]
      let dk = dv gt vh
      if i gt 0
        let ek = sk ne sprev[$k]
        if abs(dv - vh) lt 0.3*vs
          let undefined_bits = undefined_bits + 1
        end
        if ak or aprev[$k]
          let ambiguous_bits = ambiguous_bits + 1
          let amb = 1
        else
          if dk ne ek
            let bit_errors = bit_errors + 1
            let bad = 1
          end
        end
        let got = got + dk
        let expect = expect + ek
      end
      let sprev[$k] = sk
      let aprev[$k] = ak
    end
    if i gt 0
      * a clock fails on any wrong bit, or on a wrong sum where no bit is ambiguous
      if bad or ((got ne expect) and (amb eq 0))
        let errors = errors + 1
        echo "clock $&i at $fr: sum(D) $&got, edges $&expect"
      end
      let cum_error = cum_error + got - expect
      if expect lt count_min
        let count_min = expect
      end
      if expect gt count_max
        let count_max = expect
      end
    end
    let i = i + 1
  end
  set tot_pd = "$&nodes_pd"
  set tot_err = "$&errors"
  set tot_bit = "$&bit_errors"
  set tot_undef = "$&undefined_bits"
  set tot_amb = "$&ambiguous_bits"
  set tot_cum = "$&cum_error"
  set tot_min = "$&count_min"
  set tot_max = "$&count_max"
  destroy all
end

* figures, currents and edges from the last (fastest) ring
echo "errors = $tot_err"
echo "bit_errors = $tot_bit"
echo "undefined_bits = $tot_undef"
echo "ambiguous_bits = $tot_amb"
echo "cum_error = $tot_cum"
echo "count_min = $tot_min"
echo "count_max = $tot_max"
echo "pd_nodes_off_rail = $tot_pd"
echo "idd_run_ua = $v_run"
echo "idd_pd_ua = $v_pd"
echo "ck_rise_ps = $v_ckr"
echo "ck_fall_ps = $v_ckf"
echo "clk_rise_ps = $v_clr"
echo "clk_fall_ps = $v_clf"
shell python3 $ROOT/scripts/bench_cpu.py --ngspice
.endc
.end
