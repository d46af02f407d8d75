core small-signal bench: DC gain and cutoff of lf_in, lf_core and lf_out
* ============================================================================
* core_ac.sp    DC gain and cutoff from .ac, one mismatch sample
* ============================================================================
* Corner lines are for a hand run of sample 1 at the typical corner. Run
* from a folder that holds the kit's .spiceinit, with PDK=ihp-sg13g2. The
* log-domain core is linear in its small signal, so .ac at the enabled
* operating point gives the cutoff in seconds instead of a tones transient.

.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.lib cornerHBT.lib hbt_typ_mismatch
.option seed=1
.temp 27
.param vdd = 3.3

.include ../../circuits/lf_core.spice
.include ../../circuits/lf_in.spice
.include ../../circuits/lf_out.spice

.option num_threads=1 method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies and bias currents
* ----------------------------------------------------------------------------
* Bench sources stand in for lf_bias and lf_src, so the figures hold the
* mismatch of these three blocks alone.
Vdd      vdd    0      {vdd}
Vbnc     vbnc   0      2.0
Viso     iso    0      0
Visob    iso_b  0      {vdd}
Id       vdd    i0_d   50n
If       vdd    i0_f   50n
In       vdd    i0_n   50n
Iq       vdd    i0_q   50n
Il       vdd    lift   100n
Iia      vdd    ia     50n
Ireg     vdd    ireg   25n
Iiao     vdd    iout   50n

* ----------------------------------------------------------------------------
* Source, device under test and load
* ----------------------------------------------------------------------------
Rsrc     iin    0      100meg
Csrc     iin    0      1p
Iin      0      iin    dc 0 ac 1

Xin      vdd 0 iin ia ireg core_in vdd 0 0 vdd vdd lf_in
Xcore    vdd 0 core_in core_out i0_d i0_f i0_n i0_q vbnc vdd 0 iso iso_b n_c1 n_c2 c1_top c2_top lift lf_core
Xout     vdd 0 core_out iout vdd 0 lf_out

* a regulated input near 0.55 V
Vout     iout   0      0.55

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
.control
ac dec 40 10 100k
let h = mag(i(vout))
let h0 = h[0]
let gain_db = 20*log10(h0)
let t = h0/sqrt(2)
meas ac f3 when h=t
let f3db_khz = f3/1000
echo "gain_db = $&gain_db"
echo "f3db_khz = $&f3db_khz"
.endc
.end
