* core block bench: lf_in, lf_core and lf_out with bias currents from a bench source
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../../circuits/lf_core.spice
.include ../../circuits/lf_in.spice
.include ../../circuits/lf_out.spice
.temp 27

* I0 and vbnc of the lf_bias block bench at the corner; lf_src gives IA = I0
* and ireg = I0/2
.param vdd  = 3.3
.param i0   = 50n
.param vbnc = 2.0

* supplies and bias currents, standing in for lf_bias and lf_src
Vdd      vdd    0      {vdd}
Vbnc     vbnc   0      {vbnc}
Viso     iso    0      0
Visob    iso_b  0      {vdd}
Id       vdd    i0_d   {i0}
If       vdd    i0_f   {i0}
In       vdd    i0_n   {i0}
Iq       vdd    i0_q   {i0}
Il       vdd    lift   {2*i0}
Iia      vdd    ia     {i0}
Ireg     vdd    ireg   {i0/2}
Iiao     vdd    iout   {i0}

* source: 100 MOhm and 1 pF, 80% tone at 1 kHz
Rsrc     iin    0      100meg
Csrc     iin    0      1p
Iin      0      iin    dc 0 ac 1 sin(0 {0.8*i0} 1k)

Xin      vdd 0 iin ia ireg core_in vdd 0 0 vdd vdd lf_in
Xcore    vdd 0 core_in core_out i0_d i0_f i0_n i0_q vbnc vdd 0 iso iso_b n_c1 n_c2 c1_top c2_top lift lf_core
Xout     vdd 0 core_out iout vdd 0 lf_out

* load: a regulated input near 0.55 V
Vout     iout   0      0.55

.options num_threads=1 method=gear reltol=1e-4
.csparam i0 = {i0}

.control
let low  = -0.8 * i0
let high = 0.8 * i0
let span = high - low
dc Iin $&low $&high $&span
let gain = (i(vout)[1] - i(vout)[0]) / span
echo "dc_gain = $&gain"

* small-signal cutoff about the class-A bias point, a check on I0 over C
* beside the transient tones of the whole channel
ac dec 50 100 100k
let gain_db = db(i(vout)) - db(i(vout)[0])
meas ac f3db when gain_db=-3 fall=1
let f3db_khz = f3db / 1e3
echo "f3db_khz = $&f3db_khz"

tran 1u 4m 0 2u
fourier 1k i(vout)
.endc
.end
