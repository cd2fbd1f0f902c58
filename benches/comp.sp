lna_comp block bench

* supplies
Vcomp vdd_comp 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vsource vdd_source 0 {vdd}

* 20 uA pmos source into ib
Ireference bias_gate 0 20u
XMreference bias_gate bias_gate vdd_source vdd_source sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsource bias_out bias_gate vdd_source vdd_source sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vbias bias_out ib 0

* bit table, one bit every 200 ns from 600 ns
.param dv=25m
.param gain0=7 target0=6 shift0=0 va0=1.45 vb0=1.45 ra0=0.6 rb0=0.6
.param gain1=5 target1=6 shift1=0 va1=1.45 vb1=1.45 ra1=0.6 rb1=0.6
.param gain2=6.25 target2=6 shift2=0 va2=1.45 vb2=1.45 ra2=0.6 rb2=0.6
.param gain3=5.75 target3=6 shift3=0 va3=1.45 vb3=1.45 ra3=0.6 rb3=0.6
.param gain4=5.25 target4=5 shift4=0.1 va4=1.45 vb4=1.45 ra4=0.6 rb4=0.6
.param gain5=4.75 target5=5 shift5=-0.1 va5=1.45 vb5=1.45 ra5=0.6 rb5=0.6
.param gain6=8.25 target6=8 shift6=-0.1 va6=1.45 vb6=1.45 ra6=0.6 rb6=0.6
.param gain7=7.75 target7=8 shift7=0.1 va7=1.45 vb7=1.45 ra7=0.6 rb7=0.6
.param gain8=6.25 target8=6 shift8=0 va8=1.25 vb8=1.65 ra8=0.45 rb8=0.75
.param gain9=5.75 target9=6 shift9=0 va9=1.65 vb9=1.25 ra9=0.75 rb9=0.45
.param gain10=5 target10=6 shift10=0 va10=1.45 vb10=1.45 ra10=0.6 rb10=0.6
.param gain11=6.25 target11=6 shift11=0.1 va11=1.3 vb11=1.3 ra11=0.6 rb11=0.6
.csparam gain0={gain0} gain1={gain1} gain2={gain2} gain3={gain3} gain4={gain4} gain5={gain5}
.csparam gain6={gain6} gain7={gain7} gain8={gain8} gain9={gain9} gain10={gain10} gain11={gain11}
.csparam target0={target0} target1={target1} target2={target2} target3={target3} target4={target4} target5={target5}
.csparam target6={target6} target7={target7} target8={target8} target9={target9} target10={target10} target11={target11}
.csparam supply={vdd}

* replica outputs
Vva va_source 0 PWL(0 {va0}
+ 700n {va0} 701n {va0+gain0*dv/2+shift0} 800n {va0+gain0*dv/2+shift0} 801n {va1}
+ 900n {va1} 901n {va1+gain1*dv/2+shift1} 1000n {va1+gain1*dv/2+shift1} 1001n {va2}
+ 1100n {va2} 1101n {va2+gain2*dv/2+shift2} 1200n {va2+gain2*dv/2+shift2} 1201n {va3}
+ 1300n {va3} 1301n {va3+gain3*dv/2+shift3} 1400n {va3+gain3*dv/2+shift3} 1401n {va4}
+ 1500n {va4} 1501n {va4+gain4*dv/2+shift4} 1600n {va4+gain4*dv/2+shift4} 1601n {va5}
+ 1700n {va5} 1701n {va5+gain5*dv/2+shift5} 1800n {va5+gain5*dv/2+shift5} 1801n {va6}
+ 1900n {va6} 1901n {va6+gain6*dv/2+shift6} 2000n {va6+gain6*dv/2+shift6} 2001n {va7}
+ 2100n {va7} 2101n {va7+gain7*dv/2+shift7} 2200n {va7+gain7*dv/2+shift7} 2201n {va8}
+ 2300n {va8} 2301n {va8+gain8*dv/2+shift8} 2400n {va8+gain8*dv/2+shift8} 2401n {va9}
+ 2500n {va9} 2501n {va9+gain9*dv/2+shift9} 2600n {va9+gain9*dv/2+shift9} 2601n {va10}
+ 2700n {va10} 2701n {va10+gain10*dv/2+shift10} 2800n {va10+gain10*dv/2+shift10} 2801n {va11}
+ 2900n {va11} 2901n {va11+gain11*dv/2+shift11} 3000n {va11+gain11*dv/2+shift11} 3001n {va11})
Vvb vb_source 0 PWL(0 {vb0}
+ 700n {vb0} 701n {vb0-gain0*dv/2+shift0} 800n {vb0-gain0*dv/2+shift0} 801n {vb1}
+ 900n {vb1} 901n {vb1-gain1*dv/2+shift1} 1000n {vb1-gain1*dv/2+shift1} 1001n {vb2}
+ 1100n {vb2} 1101n {vb2-gain2*dv/2+shift2} 1200n {vb2-gain2*dv/2+shift2} 1201n {vb3}
+ 1300n {vb3} 1301n {vb3-gain3*dv/2+shift3} 1400n {vb3-gain3*dv/2+shift3} 1401n {vb4}
+ 1500n {vb4} 1501n {vb4-gain4*dv/2+shift4} 1600n {vb4-gain4*dv/2+shift4} 1601n {vb5}
+ 1700n {vb5} 1701n {vb5-gain5*dv/2+shift5} 1800n {vb5-gain5*dv/2+shift5} 1801n {vb6}
+ 1900n {vb6} 1901n {vb6-gain6*dv/2+shift6} 2000n {vb6-gain6*dv/2+shift6} 2001n {vb7}
+ 2100n {vb7} 2101n {vb7-gain7*dv/2+shift7} 2200n {vb7-gain7*dv/2+shift7} 2201n {vb8}
+ 2300n {vb8} 2301n {vb8-gain8*dv/2+shift8} 2400n {vb8-gain8*dv/2+shift8} 2401n {vb9}
+ 2500n {vb9} 2501n {vb9-gain9*dv/2+shift9} 2600n {vb9-gain9*dv/2+shift9} 2601n {vb10}
+ 2700n {vb10} 2701n {vb10-gain10*dv/2+shift10} 2800n {vb10-gain10*dv/2+shift10} 2801n {vb11}
+ 2900n {vb11} 2901n {vb11-gain11*dv/2+shift11} 3000n {vb11-gain11*dv/2+shift11} 3001n {vb11})
Rva va_source va 800
Rvb vb_source vb 800

* reference taps
Vra ra_source 0 PWL(0 {ra0}
+ 700n {ra0} 701n {ra0-target0*dv/2} 800n {ra0-target0*dv/2} 801n {ra1}
+ 900n {ra1} 901n {ra1-target1*dv/2} 1000n {ra1-target1*dv/2} 1001n {ra2}
+ 1100n {ra2} 1101n {ra2-target2*dv/2} 1200n {ra2-target2*dv/2} 1201n {ra3}
+ 1300n {ra3} 1301n {ra3-target3*dv/2} 1400n {ra3-target3*dv/2} 1401n {ra4}
+ 1500n {ra4} 1501n {ra4-target4*dv/2} 1600n {ra4-target4*dv/2} 1601n {ra5}
+ 1700n {ra5} 1701n {ra5-target5*dv/2} 1800n {ra5-target5*dv/2} 1801n {ra6}
+ 1900n {ra6} 1901n {ra6-target6*dv/2} 2000n {ra6-target6*dv/2} 2001n {ra7}
+ 2100n {ra7} 2101n {ra7-target7*dv/2} 2200n {ra7-target7*dv/2} 2201n {ra8}
+ 2300n {ra8} 2301n {ra8-target8*dv/2} 2400n {ra8-target8*dv/2} 2401n {ra9}
+ 2500n {ra9} 2501n {ra9-target9*dv/2} 2600n {ra9-target9*dv/2} 2601n {ra10}
+ 2700n {ra10} 2701n {ra10-target10*dv/2} 2800n {ra10-target10*dv/2} 2801n {ra11}
+ 2900n {ra11} 2901n {ra11-target11*dv/2} 3000n {ra11-target11*dv/2} 3001n {ra11})
Vrb rb_source 0 PWL(0 {rb0}
+ 700n {rb0} 701n {rb0+target0*dv/2} 800n {rb0+target0*dv/2} 801n {rb1}
+ 900n {rb1} 901n {rb1+target1*dv/2} 1000n {rb1+target1*dv/2} 1001n {rb2}
+ 1100n {rb2} 1101n {rb2+target2*dv/2} 1200n {rb2+target2*dv/2} 1201n {rb3}
+ 1300n {rb3} 1301n {rb3+target3*dv/2} 1400n {rb3+target3*dv/2} 1401n {rb4}
+ 1500n {rb4} 1501n {rb4+target4*dv/2} 1600n {rb4+target4*dv/2} 1601n {rb5}
+ 1700n {rb5} 1701n {rb5+target5*dv/2} 1800n {rb5+target5*dv/2} 1801n {rb6}
+ 1900n {rb6} 1901n {rb6+target6*dv/2} 2000n {rb6+target6*dv/2} 2001n {rb7}
+ 2100n {rb7} 2101n {rb7+target7*dv/2} 2200n {rb7+target7*dv/2} 2201n {rb8}
+ 2300n {rb8} 2301n {rb8+target8*dv/2} 2400n {rb8+target8*dv/2} 2401n {rb9}
+ 2500n {rb9} 2501n {rb9+target9*dv/2} 2600n {rb9+target9*dv/2} 2601n {rb10}
+ 2700n {rb10} 2701n {rb10+target10*dv/2} 2800n {rb10+target10*dv/2} 2801n {rb11}
+ 2900n {rb11} 2901n {rb11+target11*dv/2} 3000n {rb11+target11*dv/2} 3001n {rb11})
Rra ra_source ra 2k
Rrb rb_source rb 2k

* clocks, two settle cycles then twelve bits
Ven en_source 0 PWL(0 0 100n 0 100.1n {vdd} 3200n {vdd} 3200.1n 0)
Venb enb_source 0 PWL(0 {vdd} 100n {vdd} 100.1n 0 3200n 0 3200.1n {vdd})
Vaz az_source 0 PULSE(0 {vdd} 200n 100p 100p 49.9n 200n 14)
Vazb azb_source 0 PULSE({vdd} 0 200n 100p 100p 49.9n 200n 14)
Vlatch latch_source 0 PULSE(0 {vdd} 750n 100p 100p 49.9n 200n 12)
Xbuffer_en en_source 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__buf_2
Xbuffer_enb enb_source 0 0 vdd_logic vdd_logic enb sky130_fd_sc_hd__buf_2
Xbuffer_az az_source 0 0 vdd_logic vdd_logic az sky130_fd_sc_hd__buf_2
Xbuffer_azb azb_source 0 0 vdd_logic vdd_logic azb sky130_fd_sc_hd__buf_2
Xbuffer_latch latch_source 0 0 vdd_logic vdd_logic latch sky130_fd_sc_hd__buf_2

* block and its load
Xdut vdd_comp 0 va vb ra rb az azb latch en enb ib comp lna_comp
Xload comp 0 0 vdd_logic vdd_logic comp_buffered sky130_fd_sc_hd__buf_2

.tran 20p 4000n

.control
run
let wrong = 0
let failed = 0
let resolve = 0
let previous = 0
let i = 0
while i < 12
  let gain_bit = gain$&i
  let target_bit = target$&i
  let expected = gain_bit gt target_bit
  let latch_time = 750n + i*200n
  let hold_from = latch_time + 20n
  let hold_to = latch_time + 199n

* decision, level and hold until the next latch
  let low = -99
  let high = -99
  meas tran low min v(comp) from=$&hold_from to=$&hold_to
  meas tran high max v(comp) from=$&hold_from to=$&hold_to
  if low = -99
    let failed = failed + 1
  end
  if high = -99
    let failed = failed + 1
  end
  if expected
    if low lt 0.95*supply
      let wrong = wrong + 1
      echo bit $&i expected high, comp min $&low
    end
  else
    if high gt 0.05*supply
      let wrong = wrong + 1
      echo bit $&i expected low, comp max $&high
    end
  end

* resolve time on every toggling bit
  if expected ne previous
    let trig_from = latch_time - 1n
    let half = 0.5*supply
    let resolve_bit = -99
    if expected
      let level = 0.9*supply
      meas tran resolve_bit trig v(latch) val=$&half rise=1 td=$&trig_from targ v(comp) val=$&level rise=1 td=$&trig_from
    else
      let level = 0.1*supply
      meas tran resolve_bit trig v(latch) val=$&half rise=1 td=$&trig_from targ v(comp) val=$&level fall=1 td=$&trig_from
    end
    if resolve_bit = -99
      let failed = failed + 1
    else
      if resolve_bit gt resolve
        let resolve = resolve_bit
      end
    end
  end
  let previous = expected
  let i = i + 1
end

* preamplifier step on bit 2
let input_difference = v(xdut.p) - v(xdut.n)
let output_difference = v(xdut.outp) - v(xdut.outn)
let input_before = -99
let input_after = -99
let output_before = -99
let output_after = -99
meas tran input_before find input_difference at=1099n
meas tran input_after find input_difference at=1149n
meas tran output_before find output_difference at=1099n
meas tran output_after find output_difference at=1149n
if input_before = -99
  let failed = failed + 1
end
if input_after = -99
  let failed = failed + 1
end
if output_before = -99
  let failed = failed + 1
end
if output_after = -99
  let failed = failed + 1
end
let step_mv = (input_after - input_before)*1e3
let preamp_gain = (output_after - output_before)/(input_after - input_before)

* supply current, on and off
let supply_on = 99
let bias_on = -99
let supply_off = 99
let bias_off = -99
let comp_off = -99
meas tran supply_on avg i(vcomp) from=600n to=3000n
meas tran bias_on avg i(vbias) from=600n to=3000n
meas tran supply_off avg i(vcomp) from=3700n to=4000n
meas tran bias_off avg i(vbias) from=3700n to=4000n
meas tran comp_off max v(comp) from=3250n to=4000n
if supply_on = 99
  let failed = failed + 1
end
if bias_on = -99
  let failed = failed + 1
end
if supply_off = 99
  let failed = failed + 1
end
if bias_off = -99
  let failed = failed + 1
end
if comp_off = -99
  let failed = failed + 1
end
let comp_ua = (bias_on - supply_on)*1e6
let comp_off_na = (bias_off - supply_off)*1e9
let comp_off_mv = comp_off*1e3
let resolve_ns = resolve*1e9

* a measure that failed counts as a wrong decision
let decisions_wrong = wrong + failed
echo "measures_failed = $&failed"
echo "decisions_wrong = $&decisions_wrong"
echo "resolve_ns = $&resolve_ns"
echo "step_mv = $&step_mv"
echo "preamp_gain = $&preamp_gain"
echo "comp_ua = $&comp_ua"
echo "comp_off_na = $&comp_off_na"
echo "comp_off_mv = $&comp_off_mv"
.endc
.end
