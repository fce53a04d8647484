ring_noise: device noise of the ring at one bias point of its cycle, weighted by each node's ISF
VDD vdd 0 {vdd}
VVC vc 0 {vc} ac 1
VEN en 0 {vdd}
VB0 b0 0 {b0*vdd}
VB1 b1 0 {b1*vdd}
XR vdd 0 en vc b0 b1 ro ring
CL ro 0 20f

* BIAS POINT
* The five ring nodes and VRING are held at their voltages at one phase of the running cycle. Each
* holder's current is the noise current that the devices inject into that node.
VH1 h1 0 {v1}
VH2 h2 0 {v2}
VH3 h3 0 {v3}
VH4 h4 0 {v4}
VH5 h5 0 {v5}
VHR hr 0 {vr}
VS1 xr.n1 h1 0
VS2 xr.n2 h2 0
VS3 xr.n3 h3 0
VS4 xr.n4 h4 0
VS5 xr.n5 h5 0
VSR xr.vring hr 0

* ISF WEIGHTS
* out is the timing rate dx/dt: the sum of each node's injected current times its ISF (s/C).
VW1 w1 0 {w1}
VW2 w2 0 {w2}
VW3 w3 0 {w3}
VW4 w4 0 {w4}
VW5 w5 0 {w5}
VWR wr 0 {wr}
BOUT out 0 V=v(w1)*i(VS1)+v(w2)*i(VS2)+v(w3)*i(VS3)+v(w4)*i(VS4)+v(w5)*i(VS5)+v(wr)*i(VSR)

.control
noise v(out) VVC dec 10 1k 10g 1
setplot noise1
set filetype=ascii
write noise.raw
let points = length(frequency)
echo "noise_points = $&points"
quit
.endc
.end
