* supply bench: enabled current after the wake-up, both supplies
.include circuits/lerlogfilter.spice
.include build/lf_seq_cosim.spice
.include benches/next_stage.spice
.include benches/harness.spice

* The macro's sequencer is the cosim view, which draws nothing. A second
* sequencer block on supplies of its own, lf_dsw and the four shifters round
* the cells view, takes the same pd and clk. Its vdd_d current stands in for
* that of the macro's cells, and its vdd current is not counted, because the
* macro's own shifters are already in the macro's vdd current.
.subckt seq_cells vdd vdd_d vss pd clk ready
.include build/lf_seq_cells.spice
Xdsw     vdd_d vss pd vdd_s rst_b lf_dsw
Xseq     clk rst_b bias_en_d boost_d pre_d iso_d ready vdd_s vss lf_seq
Xlen     vdd vdd_s vss bias_en_d     en      en_b    lf_lshift
Xlbo     vdd vdd_s vss boost_d       boost   boost_b lf_lshift
Xlpr     vdd vdd_s vss pre_d     en  pre     pre_b   lf_lshift_en
Xlis     vdd vdd_s vss iso_d     en  iso     iso_b   lf_lshift_en
.ends seq_cells

Vddc     vdd_c  0      {vdd}
Vdddc    vdd_dc 0      {vdd_d}
Xcells   vdd_c vdd_dc 0 pd clk ready_c seq_cells

Rsrc     iin    0      100meg

* The kit flops need a small chgtol to count on the right edges.
.options klu chgtol=1e-16
.control
save i(vdd) i(vdddc) xdut.boost vdd
tran 0.5u 150u 0 0.5u
meas tran idd_a avg i(vdd)   from=100u to=150u
meas tran idd_d avg i(vdddc) from=100u to=150u
meas tran boost_after max v(xdut.boost) from=60u to=150u
let idd_ua = -(idd_a + idd_d)*1e6
let boost_after_v = boost_after
echo "idd_ua = $&idd_ua"
echo "boost_after_v = $&boost_after_v"
rusage traniter tranpoints trantime
.endc
.end
