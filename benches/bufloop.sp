kinvo_buf self-bias loop, drive and start-up

.param amp=0.4 enon=0 ifb=0

* supplies
vbuf vdda 0 {vdd}
vtank vref 0 {vdd}
vpsc vpsc 0 {vdd}
vfastsup vfast 0 {vdd}

* tank-like source at 2.44 GHz
vs src 0 sin({vdd} {amp} 2.44g) ac 0
rs src tank 300
ltank tank vref 1n
ctank tank vref 4.25p
vprobe tank in 0

* enables through gate-like impedance
ven en_src 0 pulse({enon*vdd} {vdd} 2n 100p 100p 1 2)
ren en_src en 100
venb enb_src 0 pulse({vdd-enon*vdd} 0 2n 100p 100p 1 2)
renb enb_src enb 100

xbuf in out en enb vdda 0 kinvo_buf
xpsc out q vpsc 0 psc_in
xnext q 0 0 vpsc vpsc qnext sky130_fd_sc_hd__inv_1

* prescaler input alone at 2.8 GHz, full swing
vfast fast_src 0 pulse(0 {vdd} 1n 40p 40p 138.6p 357.1p)
rfast fast_src fast 50
xpscfast fast qfast vfast 0 psc_in
xnextfast qfast 0 0 vfast vfast qnextfast sky130_fd_sc_hd__inv_1

* loop injection at the feedback resistor
* a current across the resistor stands in for a series voltage of i*r
iseries xbuf.feed xbuf.gate dc {ifb} ac 0
ishunt 0 xbuf.feed dc 0 ac 0

.control
set num_threads=1
let failed = 0

* feedback resistance from a dc test current
alterparam enon = 1
alterparam ifb = 1u
reset
op
let rfb = (v(xbuf.gate) - v(xbuf.feed)) / 1u
set rfb = "$&rfb"
let rfb_k = rfb / 1e3
echo "rfb_kohm = $&rfb_k"

* voltage injection
alterparam ifb = 0
reset
alter @iseries[acmag] = 1
ac dec 50 1meg 100g
let tv = -v(xbuf.feed) / (v(xbuf.feed) + $rfb)
set plot_v = "$curplot"

* current injection
alter @iseries[acmag] = 0
alter @ishunt[acmag] = 1
ac dec 50 1meg 100g
let ti = $rfb / (v(xbuf.feed) - v(xbuf.gate)) - 1
let tv = {$plot_v}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let gain = abs(loop)
let phase = cph(loop) * 180 / pi
let gain_dc = gain[0]
echo "loop_gain_dc = $&gain_dc"
let n = length(gain)
let k = 1
let pm = -1
let fu = -1
while k < n
  if gain[k-1] ge 1
    if gain[k] lt 1
      let share = (log10(gain[k-1])) / (log10(gain[k-1]) - log10(gain[k]))
      let pm = 180 + phase[k-1] + share * (phase[k] - phase[k-1])
      let fu = frequency[k-1] * (frequency[k] / frequency[k-1]) ^ share
    end
  end
  let k = k + 1
end
if pm < 0
  let failed = failed + 1
end
let fu_m = fu / 1e6
echo "fu_mhz = $&fu_m"
echo "pm_deg = $&pm"

* input capacitance at the carrier
alter @ishunt[acmag] = 0
alter @vs[acmag] = 1
ac lin 1 2.44g 2.44g
let cin = imag(i(vprobe) / v(in)) / (2 * pi * 2.44g)
let cin_f = real(cin) * 1e15
echo "cin_ff = $&cin_f"

* bias start-up from the enable edge, no drive
alterparam enon = 0
alterparam amp = 0
reset
tran 10p 20n
let final = v(xbuf.gate)[length(time) - 1]
let outside = abs(v(xbuf.gate) - final) gt 0.01
let last = vecmax(time * outside)
let t_bias = (last - 2n) * 1e9
let bias_v = final
echo "bias_v = $&bias_v"
echo "t_bias_ns = $&t_bias"

* driven at 0.4 V peak
alterparam amp = 0.4
reset
tran 4p 30n
let half = 0.5 * v(vpsc)
meas tran out_max max v(out) from=15n to=30n
meas tran out_min min v(out) from=15n to=30n
let swing = out_max - out_min
echo "ckp_swing_v = $&swing"
let high = v(out) gt half
meas tran duty avg high from=15n to=30n
let duty_p = duty * 100
echo "duty_pct = $&duty_p"
let t_out1 = -1
let t_out2 = -1
let t_q1 = -1
let t_q2 = -1
meas tran t_out1 when v(out)=0.9 rise=1 td=15n
meas tran t_out2 when v(out)=0.9 rise=21 td=15n
meas tran t_q1 when v(q)=0.9 rise=1 td=15n
meas tran t_q2 when v(q)=0.9 rise=11 td=15n
let ratio = (t_q2 - t_q1) / (t_out2 - t_out1)
let f_q = 10 / (t_q2 - t_q1) / 1e6
echo "fq_mhz = $&f_q"
let div_ok = (t_q1 gt 0) * (t_out1 gt 0) * (abs(ratio - 1) lt 0.01) * (abs(f_q - 1220) lt 5)
echo "div_ok = $&div_ok"
let t_f1 = -1
let t_f2 = -1
meas tran t_f1 when v(qfast)=0.9 rise=1 td=15n
meas tran t_f2 when v(qfast)=0.9 rise=11 td=15n
let f_fast = 10 / (t_f2 - t_f1) / 1e6
let div_2g8_ok = (t_f1 gt 0) * (abs(f_fast - 1400) lt 5)
echo "div_2g8_ok = $&div_2g8_ok"
meas tran i_buf avg i(vbuf) from=15n to=30n
let ibuf = -i_buf * 1e3
echo "ibuf_ma = $&ibuf"
meas tran i_psc avg i(vpsc) from=15n to=30n
let ipsc = -i_psc * 1e3
echo "ipsc_ma = $&ipsc"

* power-down, enable low at time zero
alterparam enon = 0
reset
op
let ipd_na = -i(vbuf) * 1e9
echo "ipd_na = $&ipd_na"
.endc
.end
