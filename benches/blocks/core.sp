* core block bench: lf_in, lf_core and lf_out with bias currents from a bench source
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../../circuits/lf_core.spice
.include ../../circuits/lf_in.spice
.include ../../circuits/lf_out.spice
.temp 27

* supplies and bias currents, standing in for lf_bias and lf_src
Vdd      vdd    0      3.3
Vbnc     vbnc   0      2.0
Viso     iso    0      0
Visob    iso_b  0      3.3
Id       vdd    i0_d   50n
If       vdd    i0_f   50n
In       vdd    i0_n   50n
Iq       vdd    i0_q   50n
Iia      vdd    ia     50n
Ireg     vdd    ireg   25n
Iiao     vdd    iout   50n

* source: 100 MOhm and 1 pF, 80% tone at 1 kHz
Rsrc     iin    0      100meg
Csrc     iin    0      1p
Iin      0      iin    dc 0 sin(0 40n 1k)

Xin      vdd 0 iin ia ireg core_in vdd 0 0 vdd vdd lf_in
Xcore    vdd 0 core_in core_out i0_d i0_f i0_n i0_q vbnc vdd 0 iso iso_b n_c1 n_c2 c1_top c2_top lf_core
Xout     vdd 0 core_out iout vdd 0 lf_out

* load: a regulated input near 0.55 V
Vout     iout   0      0.55

.options method=gear reltol=1e-4
.control
dc Iin -40n 40n 80n
let gain = (i(vout)[1] - i(vout)[0])/80n
echo "dc_gain = $&gain"
tran 1u 4m 0 2u
fourier 1k i(vout)
.endc
.end
