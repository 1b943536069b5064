slicer and test counter chain at 2.0 MHz
* ==============================================================================
* chain.sp : slicer and co-simulated test counter chain
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd       vdd       0  {vdd}
vslicer   vdd_slc   0  {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* 2.0 MHz, 150 mV peak differential at 0.40 V
vsig_p    sig_p     0  sin(0.40  0.075  2meg)
vsig_n    sig_n     0  sin(0.40 -0.075  2meg)
rsig_p    sig_p     inp  10k
rsig_n    sig_n     inn  10k

* clk_ref, en and test pins
* clk_ref is locked to the sine, so its edges are placed a quarter clock period
* away from the zero crossings to keep every sample clear of the threshold.
vclk      clk_pin   0  pulse(0 {vdd} 515.625n  1n 1n 30.25n 62.5n)
ven       en_pin    0  pulse(0 {vdd} 1u        1n 1n 1 2)
vtest     test_pin  0  pulse(0 {vdd} 6u        1n 1n 1 2)
rclk      clk_pin   clk_in   50
ren       en_pin    en_in    1k
rtest     test_pin  test_in  1k

* ------------------------------------------------------------------------------
* Pin buffers
* ------------------------------------------------------------------------------

.subckt pin_buffer in out vdd vss
xp1  mid  in   vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xn1  mid  in   vss  vss  sg13_lv_nmos  w=1u  l=0.13u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xp2  out  mid  vdd  vdd  sg13_lv_pmos  w=4u  l=0.13u  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xn2  out  mid  vss  vss  sg13_lv_nmos  w=2u  l=0.13u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
.ends pin_buffer

xbuf_clk   clk_in   clk_ref  vdd  0  pin_buffer
xbuf_en    en_in    en       vdd  0  pin_buffer
xbuf_test  test_in  test     vdd  0  pin_buffer

* ------------------------------------------------------------------------------
* Slicer
* ------------------------------------------------------------------------------

xslicer   inp  inn  clk_ref  osc_en  slicer_out  vdd_slc  0  slicer
cslicer   slicer_out  0  20f

* ------------------------------------------------------------------------------
* Counter
* ------------------------------------------------------------------------------

* XSPICE bridges and d_cosim default to 1 ns of delay, so every delay is set
* here, short against the 31 ns clk_ref half period.
.model to_logic   adc_bridge  in_low={0.5*vdd}  in_high={0.5*vdd}  rise_delay=10p   fall_delay=10p
.model to_supply  dac_bridge  out_low=0  out_high={vdd}  out_undef={0.5*vdd}  t_rise=100p  t_fall=100p
.model to_unit    dac_bridge  out_low=0  out_high=1      out_undef=0.5        t_rise=100p  t_fall=100p
.model counter    d_cosim     simulation="$ROOT/build/cosim/test_counter_cosim.so"  delay=10p

acapture  [slicer_out test en clk_ref]  [slicer_d test_d en_d clk_d]  to_logic
acounter  [slicer_d test_d en_d clk_d]
+         [osc_en_d done_d count_d15 count_d14 count_d13 count_d12 count_d11 count_d10 count_d9 count_d8
+          count_d7 count_d6 count_d5 count_d4 count_d3 count_d2 count_d1 count_d0]  counter
aosc_en   [osc_en_d]  [osc_en]  to_supply
areadout  [done_d count_d15 count_d14 count_d13 count_d12 count_d11 count_d10 count_d9 count_d8
+          count_d7 count_d6 count_d5 count_d4 count_d3 count_d2 count_d1 count_d0]
+         [done_v count_v15 count_v14 count_v13 count_v12 count_v11 count_v10 count_v9 count_v8
+          count_v7 count_v6 count_v5 count_v4 count_v3 count_v2 count_v1 count_v0]  to_unit

* count as one voltage
bcount    count_v  0  v = v(count_v0)        + 2*v(count_v1)      + 4*v(count_v2)      + 8*v(count_v3)
+                       + 16*v(count_v4)     + 32*v(count_v5)     + 64*v(count_v6)     + 128*v(count_v7)
+                       + 256*v(count_v8)    + 512*v(count_v9)    + 1024*v(count_v10)  + 2048*v(count_v11)
+                       + 4096*v(count_v12)  + 8192*v(count_v13)  + 16384*v(count_v14) + 32768*v(count_v15)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(count_v) v(done_v) v(osc_en) i(vslicer)
tran 1n 80u 0 5n

* idle while osc_en is low, active while counting
meas tran idle_a    avg i(vslicer)  from=7u   to=10.5u
meas tran active_a  avg i(vslicer)  from=30u  to=75u
meas tran count_raw find v(count_v) at=79.9u
meas tran done_raw  find v(done_v)  at=79.9u

let count           = floor(count_raw + 0.5)
let done            = floor(done_raw + 0.5)
let count_error_pct = 100 * (count * 10e3 - 2.0e6) / 2.0e6
let slicer_idle_na  = -1e9 * idle_a
let slicer_active_ua = -1e6 * active_a

echo "count = $&count"
echo "done = $&done"
echo "count_error_pct = $&count_error_pct"
echo "slicer_idle_na = $&slicer_idle_na"
echo "slicer_active_ua = $&slicer_active_ua"
.endc

.end
