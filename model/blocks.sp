* model bench: core currents, node capacitances and one junction array
* The enabled core runs on bench copies of the measured I0 (parameter i0),
* with lf_in and lf_out around it, and gives the operating currents. Two
* cores in power-down, their switches closed, give the capacitance of n_c1
* and of n_c2 to the clamped lifted node. The array is 64 npn13G2 instances
* at I0. Every AC source sits in a circuit of its own, so one .ac run, with
* the operating point it keeps, gives every figure.

.subckt model_j8 c b e vss
XQ1      c b e vss npn13G2 Nx=1 selft=0
XQ2      c b e vss npn13G2 Nx=1 selft=0
XQ3      c b e vss npn13G2 Nx=1 selft=0
XQ4      c b e vss npn13G2 Nx=1 selft=0
XQ5      c b e vss npn13G2 Nx=1 selft=0
XQ6      c b e vss npn13G2 Nx=1 selft=0
XQ7      c b e vss npn13G2 Nx=1 selft=0
XQ8      c b e vss npn13G2 Nx=1 selft=0
.ends model_j8

.subckt model_j64 c b e vss
X1       c b e vss model_j8
X2       c b e vss model_j8
X3       c b e vss model_j8
X4       c b e vss model_j8
X5       c b e vss model_j8
X6       c b e vss model_j8
X7       c b e vss model_j8
X8       c b e vss model_j8
.ends model_j64

Vdd      vdd    0      {vdd}

* ----------------------------------------------------------------------------
* Enabled core
* ----------------------------------------------------------------------------
Vbnc     vbnc   0      {vbnc}
Id       vdd    i0_d   {i0}
If       vdd    i0_f   {i0}
In       vdd    i0_n   {i0}
Iq       vdd    i0_q   {i0}
Il       vdd    lift   {2*i0}
Iia      vdd    ia     {i0}
Ireg     vdd    ireg   {i0/2}
Iiao     vdd    iout   {i0}
Rsrc     iin    0      100meg
Csrc     iin    0      1p
Xin      vdd 0 iin ia ireg core_in vdd 0 0 vdd vdd lf_in
Vcin     core_in cin   0
Vcout    cout   core_out 0
Xcore    vdd 0 cin cout i0_d i0_f i0_n i0_q vbnc vdd 0 0 vdd n_c1 n_c2 c1_top c2_top lift lf_core
Xout     vdd 0 core_out iout vdd 0 lf_out
Vout     iout   0      0.55

* ----------------------------------------------------------------------------
* Core in power-down
* ----------------------------------------------------------------------------
Vc1      p_c1   0      0 ac 1
Xoff1    vdd 0 0 0 0 0 0 0 0 0 vdd 0 vdd p_c1 0 t1_c1 t1_c2 l1_lift lf_core
Vc2      p_c2   0      0 ac 1
Xoff2    vdd 0 0 0 0 0 0 0 0 0 vdd 0 vdd 0 p_c2 t2_c1 t2_c2 l2_lift lf_core

* ----------------------------------------------------------------------------
* Junction array
* ----------------------------------------------------------------------------
* The diode sets the base voltage at I0, which Vb then holds with the
* collector at 1 V.
Ij       0      jd     {i0}
Xjd      jd     jd     0      0 model_j64
Bb       jb_dc  0      v = v(jd)
Vb       jb     jb_dc  0 ac 1
Vjc      jc     0      1
Xja      jc     jb     0      0 model_j64

.options keepopinfo

.control
ac lin 1 10k 10k
let c1 = -imag(i(vc1))/(2*pi*10k)
let c2 = -imag(i(vc2))/(2*pi*10k)
let gm = -real(i(vjc))
let cpar = -imag(i(vb))/(2*pi*10k)
echo "c1 = $&c1"
echo "c2 = $&c2"
echo "gm = $&gm"
echo "cpar = $&cpar"

setplot op1
let iin = i(vcin)
let iout = -i(vcout)
let vc1 = v(n_c1)
let vc2 = v(n_c2)
let ij = -i(vjc)
echo "core_in = $&iin"
echo "core_out = $&iout"
echo "v_c1 = $&vc1"
echo "v_c2 = $&vc2"
echo "junction_i = $&ij"
.endc
