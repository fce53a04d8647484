outbuf: output buffer into 100 fF at 64 MHz, duty, edges, power and the EN-low state
* EN falls at 600 ns, inside a high half of IN, and the synchroniser closes the gate from the second
* rise of IN after it (628.9 ns). IN then stops low at 690 ns, as RO does when the ring stops, and
* ioff_na is read once outbuf's slow clear has settled (it charges for up to 0.5 us after EN falls).
.param fin=64e6
.csparam fin_v={fin}
VDD vdd 0 {vdd}
* ideal 50% clock through 200 ohm
VIN inp 0 PULSE(0 {vdd} {0.25/fin} 100p 100p {0.5/fin-100p} {1/fin})
BIN in0 0 V = v(inp) * (time < 690n ? 1 : 0)
RIN in0 in 200
VEN en 0 PWL(0 {vdd} 600n {vdd} 600.1n 0)
XB vdd 0 en in out outbuf
CL out 0 100f
.control
option method=trap
let tper = 1/fin_v
let tmax = tper/100
tran $&tmax 1.6u 0 $&tmax
let vh = v(vdd)[0]/2
let v10 = v(vdd)[0]*0.1
let v90 = v(vdd)[0]*0.9
meas tran t1 when v(out)=$&vh rise=10
meas tran t21 when v(out)=$&vh rise=30
meas tran tf1 when v(out)=$&vh fall=1 td=$&t1
let per = (t21-t1)/20
let duty = 100*(tf1-t1)/per
meas tran ra when v(out)=$&v10 rise=10
meas tran rb when v(out)=$&v90 rise=10
meas tran fa when v(out)=$&v90 fall=10
meas tran fb when v(out)=$&v10 fall=10
let tr = (rb-ra)*1e12
let tf = (fb-fa)*1e12
meas tran iavg avg i(VDD) from=$&t1 to=$&t21
let p = -iavg*v(vdd)[0]*1e6
meas tran vgate max v(out) from=650n to=690n
meas tran voff max v(out) from=700n to=1.6u
meas tran ioff avg i(VDD) from=1.5u to=1.6u
let ina = -ioff*1e9
echo "duty_pct = $&duty"
echo "trise_ps = $&tr"
echo "tfall_ps = $&tf"
echo "power_uw = $&p"
echo "out_gated_v = $&vgate"
echo "out_off_v = $&voff"
echo "ioff_na = $&ina"
quit
.endc
.end
