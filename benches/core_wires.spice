* ============================================================================
* core_wires.spice    estimated wire loads of the schematic core
* ============================================================================
* The schematic of lf_core holds devices only, so that it can be matched to
* its layout. A configuration that simulates that schematic includes this
* file, and one that simulates the extracted core leaves it out. The loads
* hang on the flat names of the channel's nets, which ngspice shares with
* the top level. In a deck without these names they fall on nodes of
* their own and load nothing.

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* The lower plates of all MIM units are Metal5 on lift: about 27,000 um2 at
* 7.1 aF/um2 to substrate, which cap_cmim does not model, and the routing.

.subckt lf_core_wires vss in n_c2 n_c1 i0_d i0_f lift c1_top c2_top
XWa      in     vss    cparasitic c=20f
XWb      n_c2   vss    cparasitic c=30f
XWc1     n_c1   vss    cparasitic c=30f
XWd      i0_d   vss    cparasitic c=20f
XWf      i0_f   vss    cparasitic c=20f
XWl      lift   vss    cparasitic c=235f
XWt1     c1_top vss    cparasitic c=15f
XWt2     c2_top vss    cparasitic c=25f
.ends lf_core_wires

* ----------------------------------------------------------------------------
* Channels
* ----------------------------------------------------------------------------
* xdut is the macro of benches/harness.spice and of the noise deck, xa and
* xb are the two channels of the Floquet deck.

Xwires   0 xdut.core_in xdut.n_c2 xdut.n_c1 xdut.i0_d xdut.i0_f
+        xdut.xcore.xbody.lift xdut.c1_top xdut.c2_top lf_core_wires
Xwiresa  0 xa.xdut.core_in xa.xdut.n_c2 xa.xdut.n_c1 xa.xdut.i0_d xa.xdut.i0_f
+        xa.xdut.xcore.xbody.lift xa.xdut.c1_top xa.xdut.c2_top lf_core_wires
Xwiresb  0 xb.xdut.core_in xb.xdut.n_c2 xb.xdut.n_c1 xb.xdut.i0_d xb.xdut.i0_f
+        xb.xdut.xcore.xbody.lift xb.xdut.c1_top xb.xdut.c2_top lf_core_wires
