* ============================================================================
* ready_nodesets.spice    nodesets of the enabled channel, ready view
* ============================================================================
* Newton from the simulator's own start does not reach the enabled operating
* point: the leak chains of the level shifters and the off followers of
* lf_pre float on leakage, and every translinear loop starts from its zero
* state. Each value below is a fit, linear in vdd and temperature, of the
* converged operating points at the three corners at 27 and 70 C. A deck
* includes this file where the channel's xdut and xload are, and defines
* vdd_step = vdd - 3.3 and temp_step = run temperature - 27 first. The
* core's inner nodes carry the flat names of its extracted netlist
* (xcore.xbody_m1 for the schematic's xcore.xbody.m1). vbnc's replica
* stack (nn1 to nn3) and the core's collectors take the converged point at
* typical and 27 C with the junctions' temperature slope.

* bias
.nodeset v(xdut.vbnc)                       = {2.288 - 0.0092*temp_step}
.nodeset v(xdut.xbias.xbody.vst)            = {2.015 - 0.027*vdd_step - 0.0002*temp_step}
.nodeset v(xdut.xbias.xbody.nn3)            = {1.538 - 0.0066*temp_step}
.nodeset v(xdut.xbias.xbody.nn2)            = {1.025 - 0.0044*temp_step}
.nodeset v(xdut.xbias.xbody.nn1)            = {0.513 - 0.0022*temp_step}
.nodeset v(xdut.vbp)                        = {2.223 + 1.078*vdd_step - 0.0004*temp_step}
.nodeset v(xdut.vbpc)                       = {2.083 + 1.067*vdd_step - 0.0012*temp_step}
.nodeset v(xdut.xbias.xbody.c1)             = {0.522 - 0.011*vdd_step - 0.0018*temp_step}
.nodeset v(xdut.xbias.xbody.nb)             = 0
.nodeset v(xdut.xbias.xbody.nd)             = {1.126 - 0.021*vdd_step - 0.0034*temp_step}
.nodeset v(xdut.xbias.xbody.ng)             = {0.984 + 0.101*vdd_step - 0.0037*temp_step}
.nodeset v(xdut.xbias.xbody.nh)             = {1.009 + 0.102*vdd_step - 0.0036*temp_step}
.nodeset v(xdut.xbias.xbody.nk)             = 0
.nodeset v(xdut.xbias.xbody.nkc)            = 0
.nodeset v(xdut.xbias.xbody.nq)             = {1.065 + 0.101*vdd_step - 0.0035*temp_step}
.nodeset v(xdut.xbias.xbody.nr)             = {1.000 + 0.101*vdd_step - 0.0036*temp_step}
.nodeset v(xdut.xbias.xbody.ns1)            = {2.223 + 1.078*vdd_step - 0.0004*temp_step}
.nodeset v(xdut.xbias.xbody.p1m0)           = {2.848 + 0.965*vdd_step - 0.0017*temp_step}
.nodeset v(xdut.xbias.xbody.p1m1)           = {2.848 + 0.965*vdd_step - 0.0017*temp_step}
.nodeset v(xdut.xbias.xbody.p1m2)           = {2.848 + 0.965*vdd_step - 0.0017*temp_step}
.nodeset v(xdut.xbias.xbody.p1m3)           = {2.848 + 0.965*vdd_step - 0.0017*temp_step}
.nodeset v(xdut.xbias.xbody.p2m0)           = {2.847 + 0.965*vdd_step - 0.0017*temp_step}
.nodeset v(xdut.xbias.xbody.p2m1)           = {2.847 + 0.965*vdd_step - 0.0017*temp_step}
.nodeset v(xdut.xbias.xbody.p2m2)           = {2.847 + 0.965*vdd_step - 0.0017*temp_step}
.nodeset v(xdut.xbias.xbody.p2m3)           = {2.847 + 0.965*vdd_step - 0.0017*temp_step}
.nodeset v(xdut.xbias.xbody.ph)             = {2.560 + 1.093*vdd_step + 0.0008*temp_step}
.nodeset v(xdut.xbias.xbody.re)             = {0.052}
.nodeset v(xdut.xbias.xbody.rx1)            = {1.962 - 0.027*vdd_step - 0.0004*temp_step}
.nodeset v(xdut.xbias.xbody.rx2)            = {1.910 - 0.027*vdd_step - 0.0006*temp_step}
.nodeset v(xdut.xbias.xbody.rx3)            = {1.858 - 0.026*vdd_step - 0.0008*temp_step}
.nodeset v(xdut.xbias.xbody.rx4)            = {1.806 - 0.026*vdd_step - 0.0010*temp_step}
.nodeset v(xdut.xbias.xbody.rx5)            = {1.753 - 0.025*vdd_step - 0.0012*temp_step}
.nodeset v(xdut.xbias.xbody.rx6)            = {1.701 - 0.025*vdd_step - 0.0014*temp_step}
.nodeset v(xdut.xbias.xbody.rx7)            = {1.649 - 0.025*vdd_step - 0.0015*temp_step}
.nodeset v(xdut.xbias.xbody.rx8)            = {1.596 - 0.024*vdd_step - 0.0017*temp_step}
.nodeset v(xdut.xbias.xbody.rx9)            = {1.544 - 0.024*vdd_step - 0.0019*temp_step}
.nodeset v(xdut.xbias.xbody.rx10)           = {1.492 - 0.024*vdd_step - 0.0021*temp_step}
.nodeset v(xdut.xbias.xbody.rx11)           = {1.439 - 0.023*vdd_step - 0.0023*temp_step}
.nodeset v(xdut.xbias.xbody.rx12)           = {1.387 - 0.023*vdd_step - 0.0025*temp_step}
.nodeset v(xdut.xbias.xbody.rx13)           = {1.335 - 0.023*vdd_step - 0.0026*temp_step}
.nodeset v(xdut.xbias.xbody.rx14)           = {1.283 - 0.022*vdd_step - 0.0028*temp_step}
.nodeset v(xdut.xbias.xbody.rx15)           = {1.230 - 0.022*vdd_step - 0.0030*temp_step}
.nodeset v(xdut.xbias.xbody.rx16)           = {1.178 - 0.021*vdd_step - 0.0032*temp_step}
.nodeset v(xdut.xbias.xbody.s)              = {3.278 + 0.998*vdd_step}
.nodeset v(xdut.xbias.xbody.sb)             = 0
.nodeset v(xdut.xbias.xbody.vb)             = {0.546 - 0.011*vdd_step - 0.0018*temp_step}
.nodeset v(xdut.xbias.xbody.vbx)            = {1.648 - 0.033*vdd_step - 0.0053*temp_step}
.nodeset v(xdut.xbias.xbody.x)              = {2.826 + 0.966*vdd_step - 0.0017*temp_step}
.nodeset v(xdut.xbias.xbody.x1)             = {1.098 - 0.022*vdd_step - 0.0036*temp_step}
.nodeset v(xdut.xbias.xbody.x2)             = {0.549 - 0.011*vdd_step - 0.0018*temp_step}
.nodeset v(xdut.xbias.xbody.xt)             = {3.265 + 0.997*vdd_step}

* sources
.nodeset v(xdut.xsrc.md)                    = {2.848 + 0.965*vdd_step - 0.0017*temp_step}
.nodeset v(xdut.xsrc.mf)                    = {2.848 + 0.965*vdd_step - 0.0017*temp_step}
.nodeset v(xdut.xsrc.mi)                    = {2.847 + 0.965*vdd_step - 0.0017*temp_step}
.nodeset v(xdut.xsrc.mn)                    = {2.847 + 0.965*vdd_step - 0.0017*temp_step}
.nodeset v(xdut.xsrc.mo)                    = {2.847 + 0.965*vdd_step - 0.0017*temp_step}
.nodeset v(xdut.xsrc.mq)                    = {2.848 + 0.965*vdd_step - 0.0017*temp_step}
.nodeset v(xdut.xsrc.mra)                   = {3.212 + 0.994*vdd_step - 0.0003*temp_step}
.nodeset v(xdut.xsrc.mrb)                   = {2.828 + 0.965*vdd_step - 0.0017*temp_step}

* core
.nodeset v(xdut.c1_top)                     = {0.502 - 0.014*vdd_step - 0.0019*temp_step}
.nodeset v(xdut.c2_top)                     = {0.505 - 0.015*vdd_step - 0.0020*temp_step}
.nodeset v(xdut.core_in)                    = {1.451 - 0.034*vdd_step - 0.0060*temp_step}
.nodeset v(xdut.core_out)                   = {2.466 + 1.093*vdd_step + 0.0005*temp_step}
.nodeset v(xdut.i0_d)                       = {1.455 - 0.035*vdd_step - 0.0060*temp_step}
.nodeset v(xdut.i0_f)                       = {1.452 - 0.034*vdd_step - 0.0060*temp_step}
.nodeset v(xdut.i0_n)                       = {0.709 - 0.084*vdd_step - 0.0005*temp_step}
.nodeset v(xdut.i0_q)                       = {0.950 - 0.021*vdd_step - 0.0040*temp_step}
.nodeset v(xdut.n_c1)                       = {0.502 - 0.014*vdd_step - 0.0019*temp_step}
.nodeset v(xdut.n_c2)                       = {0.505 - 0.015*vdd_step - 0.0020*temp_step}
.nodeset v(xdut.xcore.cz)                   = {1.013 - 0.073*vdd_step}
.nodeset v(xdut.xcore.xbody_col)            = {1.560 - 0.0066*temp_step}
.nodeset v(xdut.xcore.xbody_col4)           = {1.540 - 0.0066*temp_step}
.nodeset v(xdut.xcore.xbody_colout)         = {1.538 - 0.0066*temp_step}
.nodeset v(xdut.lift)                       = {0.496 - 0.011*vdd_step - 0.0019*temp_step}
.nodeset v(xdut.xcore.xbody_m1)             = {0.973 - 0.022*vdd_step - 0.0039*temp_step}
.nodeset v(xdut.xcore.xbody_m2)             = {0.978 - 0.024*vdd_step - 0.0040*temp_step}
.nodeset v(xdut.xcore.xbody_m3)             = {0.980 - 0.025*vdd_step - 0.0040*temp_step}
.nodeset v(xdut.xcore.xbody_m4)             = {0.978 - 0.024*vdd_step - 0.0040*temp_step}
.nodeset v(xdut.xcore.xbody_m7)             = {0.977 - 0.024*vdd_step - 0.0039*temp_step}
.nodeset v(xdut.xcore.xbody_m8)             = {0.974 - 0.023*vdd_step - 0.0039*temp_step}
.nodeset v(xdut.xcore.xbody_p)              = {0.475 - 0.010*vdd_step - 0.0020*temp_step}
.nodeset v(xdut.xcore.xbody_p4)             = {2.473 + 1.091*vdd_step + 0.0006*temp_step}
.nodeset v(xdut.xcore.xbody_s)              = {0.474 - 0.010*vdd_step - 0.0020*temp_step}

* input path and output mirror
.nodeset v(xdut.i_reg)                      = {1.122 - 0.215*vdd_step - 0.0025*temp_step}
.nodeset v(xdut.ia_in)                      = {0.709 - 0.084*vdd_step - 0.0005*temp_step}
.nodeset v(xdut.xin.xreg.bd)                = {0.406 + 0.892*vdd_step + 0.0040*temp_step}
.nodeset v(xdut.xin.xreg.bg)                = {vdd}
.nodeset v(xdut.xin.xreg.cmp)               = 0
.nodeset v(xdut.xin.xreg.drain)             = {2.467 + 1.094*vdd_step + 0.0006*temp_step}
.nodeset v(xdut.xout.fold)                  = {0.719 - 0.086*vdd_step - 0.0005*temp_step}

* precharge followers, off
.nodeset v(xdut.xpre.o1)                    = 0
.nodeset v(xdut.xpre.o2)                    = 0
.nodeset v(xdut.xpre.sw)                    = 0
.nodeset v(xdut.xpre.tail_b)                = {vdd}
.nodeset v(xdut.xpre.xctl.d1)               = 0
.nodeset v(xdut.xpre.xctl.pre)              = 0
.nodeset v(xdut.xpre.xctl.pre_b_d)          = {vdd}
.nodeset v(xdut.xpre.xctl.pre_d)            = 0
.nodeset v(xdut.xpre.xctl.sws)              = {0.709 + 2.127*vdd_step + 0.0341*temp_step}
.nodeset v(xdut.xpre.xctl.tls)              = {vdd}
.nodeset v(xdut.xpre.xf1.s)                 = {0.798 + 1.555*vdd_step + 0.0394*temp_step}
.nodeset v(xdut.xpre.xf1.x)                 = 0
.nodeset v(xdut.xpre.xf2.s)                 = {0.798 + 1.555*vdd_step + 0.0394*temp_step}
.nodeset v(xdut.xpre.xf2.x)                 = 0
.nodeset v(xdut.xseq.xpre.net1)             = {vdd_d}
.nodeset v(xdut.xseq.xpre.net2)             = {1.178 + 0.320*vdd_step + 0.0008*temp_step}
.nodeset v(xdut.xseq.xpre.net3)             = 0

* supply switch and tie cells
.nodeset v(xdut.bias_en_d)                  = {vdd_d}
.nodeset v(xdut.boost_d)                    = 0
.nodeset v(xdut.iso_d)                      = 0
.nodeset v(xdut.pre_d)                      = 0
.nodeset v(xdut.rst_b)                      = {vdd_d}
.nodeset v(xdut.vdd_s)                      = {vdd_d}
.nodeset v(xdut.xdsw.f)                     = 0
.nodeset v(xdut.xdsw.pd_g)                  = 0
.nodeset v(xdut.xdsw.pd_n)                  = {vdd_d}
.nodeset v(xdut.xdsw.r)                     = {vdd_d}
.nodeset v(xdut.xdsw.r_n)                   = 0
.nodeset v(xdut.xdsw.rr)                    = {vdd_d}
.nodeset v(xdut.xdsw.xcf.1)                 = 0
.nodeset v(xdut.xdsw.xcr.1)                 = {vdd_d}
.nodeset v(xdut.xdsw.xcs.1)                 = {vdd_d}
.nodeset v(xdut.xdsw.xrf.dt)                = 0
.nodeset v(xdut.xdsw.xrr1.dt)               = 0
.nodeset v(xdut.xdsw.xrr2.dt)               = 0
.nodeset v(xdut.xdsw.xsf.n)                 = {0.834 + 0.327*vdd_step + 0.0012*temp_step}
.nodeset v(xdut.xdsw.xsf.p)                 = {vdd_d}
.nodeset v(xdut.xdsw.xsr.n)                 = 0
.nodeset v(xdut.xdsw.xsr.p)                 = {0.169 + 0.204*vdd_step + 0.0053*temp_step}
.nodeset v(xdut.xseq.xbias_en.net1)         = {0.065 - 0.046*vdd_step - 0.0010*temp_step}
.nodeset v(xdut.xseq.xbias_en.net2)         = {vdd_d}
.nodeset v(xdut.xseq.xbias_en.net3)         = 0
.nodeset v(xdut.xseq.xboost.net1)           = {vdd_d}
.nodeset v(xdut.xseq.xboost.net2)           = {1.178 + 0.320*vdd_step + 0.0008*temp_step}
.nodeset v(xdut.xseq.xboost.net3)           = 0
.nodeset v(xdut.xseq.xiso.net1)             = {vdd_d}
.nodeset v(xdut.xseq.xiso.net2)             = {1.178 + 0.320*vdd_step + 0.0008*temp_step}
.nodeset v(xdut.xseq.xiso.net3)             = 0
.nodeset v(xdut.xseq.xready.net1)           = {0.065 - 0.046*vdd_step - 0.0010*temp_step}
.nodeset v(xdut.xseq.xready.net2)           = {vdd_d}
.nodeset v(xdut.xseq.xready.net3)           = 0

* level shifters
.nodeset v(xdut.boost)                      = 0
.nodeset v(xdut.boost_b)                    = {vdd}
.nodeset v(xdut.en)                         = {vdd}
.nodeset v(xdut.en_b)                       = 0
.nodeset v(xdut.iso)                        = 0
.nodeset v(xdut.iso_b)                      = {vdd}
.nodeset v(xdut.pre)                        = 0
.nodeset v(xdut.pre_b)                      = {vdd}
.nodeset v(xdut.xlbo.a_b)                   = {vdd_d}
.nodeset v(xdut.xlbo.c0)                    = {vdd}
.nodeset v(xdut.xlbo.c1)                    = {vdd}
.nodeset v(xdut.xlbo.c2)                    = {vdd}
.nodeset v(xdut.xlbo.c3)                    = {vdd}
.nodeset v(xdut.xlbo.c4)                    = {vdd}
.nodeset v(xdut.xlbo.c5)                    = {vdd}
.nodeset v(xdut.xlbo.c6)                    = {vdd}
.nodeset v(xdut.xlbo.c7)                    = {vdd}
.nodeset v(xdut.xlbo.c8)                    = {vdd}
.nodeset v(xdut.xlbo.c9)                    = {vdd}
.nodeset v(xdut.xlbo.c10)                   = {vdd}
.nodeset v(xdut.xlbo.c11)                   = {vdd}
.nodeset v(xdut.xlbo.c12)                   = {vdd}
.nodeset v(xdut.xlbo.c13)                   = {vdd}
.nodeset v(xdut.xlbo.c14)                   = {vdd}
.nodeset v(xdut.xlbo.c15)                   = {vdd}
.nodeset v(xdut.xlbo.k)                     = 0
.nodeset v(xdut.xlbo.m)                     = {3.020 + 1.089*vdd_step + 0.0022*temp_step}
.nodeset v(xdut.xlbo.x)                     = {vdd}
.nodeset v(xdut.xlen.a_b)                   = 0
.nodeset v(xdut.xlen.c0)                    = {2.607 + 0.855*vdd_step + 0.0006*temp_step}
.nodeset v(xdut.xlen.c1)                    = {2.596 + 0.842*vdd_step + 0.0006*temp_step}
.nodeset v(xdut.xlen.c2)                    = {2.585 + 0.828*vdd_step + 0.0006*temp_step}
.nodeset v(xdut.xlen.c3)                    = {2.573 + 0.814*vdd_step + 0.0005*temp_step}
.nodeset v(xdut.xlen.c4)                    = {2.560 + 0.799*vdd_step + 0.0005*temp_step}
.nodeset v(xdut.xlen.c5)                    = {2.548 + 0.783*vdd_step + 0.0004*temp_step}
.nodeset v(xdut.xlen.c6)                    = {2.534 + 0.767*vdd_step + 0.0004*temp_step}
.nodeset v(xdut.xlen.c7)                    = {2.520 + 0.750*vdd_step + 0.0003*temp_step}
.nodeset v(xdut.xlen.c8)                    = {2.504 + 0.732*vdd_step + 0.0003*temp_step}
.nodeset v(xdut.xlen.c9)                    = {2.488 + 0.713*vdd_step + 0.0002*temp_step}
.nodeset v(xdut.xlen.c10)                   = {2.470 + 0.692*vdd_step}
.nodeset v(xdut.xlen.c11)                   = {2.451 + 0.670*vdd_step}
.nodeset v(xdut.xlen.c12)                   = {2.429 + 0.645*vdd_step}
.nodeset v(xdut.xlen.c13)                   = {2.403 + 0.617*vdd_step}
.nodeset v(xdut.xlen.c14)                   = {2.372 + 0.585*vdd_step}
.nodeset v(xdut.xlen.c15)                   = {2.329 + 0.544*vdd_step - 0.0003*temp_step}
.nodeset v(xdut.xlen.k)                     = {2.622 + 1.026*vdd_step + 0.0012*temp_step}
.nodeset v(xdut.xlen.m)                     = {3.011 + 1.094*vdd_step + 0.0022*temp_step}
.nodeset v(xdut.xlen.x)                     = 0
.nodeset v(xdut.xlis.s)                     = 0
.nodeset v(xdut.xlis.xs.a_b)                = {vdd_d}
.nodeset v(xdut.xlis.xs.c0)                 = {vdd}
.nodeset v(xdut.xlis.xs.c1)                 = {vdd}
.nodeset v(xdut.xlis.xs.c2)                 = {vdd}
.nodeset v(xdut.xlis.xs.c3)                 = {vdd}
.nodeset v(xdut.xlis.xs.c4)                 = {vdd}
.nodeset v(xdut.xlis.xs.c5)                 = {vdd}
.nodeset v(xdut.xlis.xs.c6)                 = {vdd}
.nodeset v(xdut.xlis.xs.c7)                 = {vdd}
.nodeset v(xdut.xlis.xs.c8)                 = {vdd}
.nodeset v(xdut.xlis.xs.c9)                 = {vdd}
.nodeset v(xdut.xlis.xs.c10)                = {vdd}
.nodeset v(xdut.xlis.xs.c11)                = {vdd}
.nodeset v(xdut.xlis.xs.c12)                = {vdd}
.nodeset v(xdut.xlis.xs.c13)                = {vdd}
.nodeset v(xdut.xlis.xs.c14)                = {vdd}
.nodeset v(xdut.xlis.xs.c15)                = {vdd}
.nodeset v(xdut.xlis.xs.k)                  = 0
.nodeset v(xdut.xlis.xs.m)                  = {3.020 + 1.089*vdd_step + 0.0022*temp_step}
.nodeset v(xdut.xlis.xs.x)                  = {vdd}
.nodeset v(xdut.xlis.ya)                    = 0
.nodeset v(xdut.xlis.ya_b)                  = {vdd}
.nodeset v(xdut.xlpr.s)                     = 0
.nodeset v(xdut.xlpr.xs.a_b)                = {vdd_d}
.nodeset v(xdut.xlpr.xs.c0)                 = {vdd}
.nodeset v(xdut.xlpr.xs.c1)                 = {vdd}
.nodeset v(xdut.xlpr.xs.c2)                 = {vdd}
.nodeset v(xdut.xlpr.xs.c3)                 = {vdd}
.nodeset v(xdut.xlpr.xs.c4)                 = {vdd}
.nodeset v(xdut.xlpr.xs.c5)                 = {vdd}
.nodeset v(xdut.xlpr.xs.c6)                 = {vdd}
.nodeset v(xdut.xlpr.xs.c7)                 = {vdd}
.nodeset v(xdut.xlpr.xs.c8)                 = {vdd}
.nodeset v(xdut.xlpr.xs.c9)                 = {vdd}
.nodeset v(xdut.xlpr.xs.c10)                = {vdd}
.nodeset v(xdut.xlpr.xs.c11)                = {vdd}
.nodeset v(xdut.xlpr.xs.c12)                = {vdd}
.nodeset v(xdut.xlpr.xs.c13)                = {vdd}
.nodeset v(xdut.xlpr.xs.c14)                = {vdd}
.nodeset v(xdut.xlpr.xs.c15)                = {vdd}
.nodeset v(xdut.xlpr.xs.k)                  = 0
.nodeset v(xdut.xlpr.xs.m)                  = {3.020 + 1.089*vdd_step + 0.0022*temp_step}
.nodeset v(xdut.xlpr.xs.x)                  = {vdd}
.nodeset v(xdut.xlpr.ya)                    = 0
.nodeset v(xdut.xlpr.ya_b)                  = {vdd}

* bias of the load
.nodeset v(xload.vbnc)                      = {2.288 - 0.0092*temp_step}
.nodeset v(xload.xbias.xbody.vst)           = {2.015 - 0.027*vdd_step - 0.0002*temp_step}
.nodeset v(xload.xbias.xbody.nn3)           = {1.538 - 0.0066*temp_step}
.nodeset v(xload.xbias.xbody.nn2)           = {1.025 - 0.0044*temp_step}
.nodeset v(xload.xbias.xbody.nn1)           = {0.513 - 0.0022*temp_step}
.nodeset v(xload.vbp)                       = {2.223 + 1.078*vdd_step - 0.0004*temp_step}
.nodeset v(xload.vbpc)                      = {2.083 + 1.067*vdd_step - 0.0012*temp_step}
.nodeset v(xload.xbias.xbody.c1)            = {0.522 - 0.011*vdd_step - 0.0018*temp_step}
.nodeset v(xload.xbias.xbody.nb)            = 0
.nodeset v(xload.xbias.xbody.nd)            = {1.126 - 0.021*vdd_step - 0.0034*temp_step}
.nodeset v(xload.xbias.xbody.ng)            = {0.984 + 0.101*vdd_step - 0.0037*temp_step}
.nodeset v(xload.xbias.xbody.nh)            = {1.009 + 0.102*vdd_step - 0.0036*temp_step}
.nodeset v(xload.xbias.xbody.nk)            = 0
.nodeset v(xload.xbias.xbody.nkc)           = 0
.nodeset v(xload.xbias.xbody.nq)            = {1.065 + 0.101*vdd_step - 0.0035*temp_step}
.nodeset v(xload.xbias.xbody.nr)            = {1.000 + 0.101*vdd_step - 0.0036*temp_step}
.nodeset v(xload.xbias.xbody.ns1)           = {2.223 + 1.078*vdd_step - 0.0004*temp_step}
.nodeset v(xload.xbias.xbody.p1m0)          = {2.848 + 0.965*vdd_step - 0.0017*temp_step}
.nodeset v(xload.xbias.xbody.p1m1)          = {2.848 + 0.965*vdd_step - 0.0017*temp_step}
.nodeset v(xload.xbias.xbody.p1m2)          = {2.848 + 0.965*vdd_step - 0.0017*temp_step}
.nodeset v(xload.xbias.xbody.p1m3)          = {2.848 + 0.965*vdd_step - 0.0017*temp_step}
.nodeset v(xload.xbias.xbody.p2m0)          = {2.847 + 0.965*vdd_step - 0.0017*temp_step}
.nodeset v(xload.xbias.xbody.p2m1)          = {2.847 + 0.965*vdd_step - 0.0017*temp_step}
.nodeset v(xload.xbias.xbody.p2m2)          = {2.847 + 0.965*vdd_step - 0.0017*temp_step}
.nodeset v(xload.xbias.xbody.p2m3)          = {2.847 + 0.965*vdd_step - 0.0017*temp_step}
.nodeset v(xload.xbias.xbody.ph)            = {2.560 + 1.093*vdd_step + 0.0008*temp_step}
.nodeset v(xload.xbias.xbody.re)            = {0.052}
.nodeset v(xload.xbias.xbody.rx1)           = {1.962 - 0.027*vdd_step - 0.0004*temp_step}
.nodeset v(xload.xbias.xbody.rx2)           = {1.910 - 0.027*vdd_step - 0.0006*temp_step}
.nodeset v(xload.xbias.xbody.rx3)           = {1.858 - 0.026*vdd_step - 0.0008*temp_step}
.nodeset v(xload.xbias.xbody.rx4)           = {1.806 - 0.026*vdd_step - 0.0010*temp_step}
.nodeset v(xload.xbias.xbody.rx5)           = {1.753 - 0.025*vdd_step - 0.0012*temp_step}
.nodeset v(xload.xbias.xbody.rx6)           = {1.701 - 0.025*vdd_step - 0.0014*temp_step}
.nodeset v(xload.xbias.xbody.rx7)           = {1.649 - 0.025*vdd_step - 0.0015*temp_step}
.nodeset v(xload.xbias.xbody.rx8)           = {1.596 - 0.024*vdd_step - 0.0017*temp_step}
.nodeset v(xload.xbias.xbody.rx9)           = {1.544 - 0.024*vdd_step - 0.0019*temp_step}
.nodeset v(xload.xbias.xbody.rx10)          = {1.492 - 0.024*vdd_step - 0.0021*temp_step}
.nodeset v(xload.xbias.xbody.rx11)          = {1.440 - 0.023*vdd_step - 0.0023*temp_step}
.nodeset v(xload.xbias.xbody.rx12)          = {1.387 - 0.023*vdd_step - 0.0025*temp_step}
.nodeset v(xload.xbias.xbody.rx13)          = {1.335 - 0.023*vdd_step - 0.0026*temp_step}
.nodeset v(xload.xbias.xbody.rx14)          = {1.283 - 0.022*vdd_step - 0.0028*temp_step}
.nodeset v(xload.xbias.xbody.rx15)          = {1.230 - 0.022*vdd_step - 0.0030*temp_step}
.nodeset v(xload.xbias.xbody.rx16)          = {1.178 - 0.021*vdd_step - 0.0032*temp_step}
.nodeset v(xload.xbias.xbody.s)             = {3.278 + 0.998*vdd_step}
.nodeset v(xload.xbias.xbody.sb)            = 0
.nodeset v(xload.xbias.xbody.vb)            = {0.546 - 0.011*vdd_step - 0.0018*temp_step}
.nodeset v(xload.xbias.xbody.vbx)           = {1.648 - 0.033*vdd_step - 0.0053*temp_step}
.nodeset v(xload.xbias.xbody.x)             = {2.826 + 0.966*vdd_step - 0.0017*temp_step}
.nodeset v(xload.xbias.xbody.x1)            = {1.098 - 0.022*vdd_step - 0.0036*temp_step}
.nodeset v(xload.xbias.xbody.x2)            = {0.549 - 0.011*vdd_step - 0.0018*temp_step}
.nodeset v(xload.xbias.xbody.xt)            = {3.265 + 0.997*vdd_step}

* sources of the load
.nodeset v(xload.xsrc.md)                   = {2.848 + 0.965*vdd_step - 0.0017*temp_step}
.nodeset v(xload.xsrc.mf)                   = {2.848 + 0.965*vdd_step - 0.0017*temp_step}
.nodeset v(xload.xsrc.mi)                   = {2.847 + 0.965*vdd_step - 0.0017*temp_step}
.nodeset v(xload.xsrc.mn)                   = {2.848 + 0.965*vdd_step - 0.0017*temp_step}
.nodeset v(xload.xsrc.mo)                   = {2.848 + 0.965*vdd_step - 0.0017*temp_step}
.nodeset v(xload.xsrc.mq)                   = {2.848 + 0.965*vdd_step - 0.0017*temp_step}
.nodeset v(xload.xsrc.mra)                  = {3.212 + 0.994*vdd_step - 0.0003*temp_step}
.nodeset v(xload.xsrc.mrb)                  = {2.828 + 0.965*vdd_step - 0.0017*temp_step}

* core of the load
.nodeset v(xload.core_in)                   = {1.599 - 0.034*vdd_step - 0.0054*temp_step}

* input path and output mirror of the load
.nodeset v(xload.i_reg)                     = {1.122 - 0.215*vdd_step - 0.0024*temp_step}
.nodeset v(xload.ia_in)                     = {0.709 - 0.084*vdd_step - 0.0005*temp_step}
.nodeset v(xload.lift)                      = {0.533 - 0.011*vdd_step - 0.0018*temp_step}
.nodeset v(xload.mid)                       = {1.066 - 0.022*vdd_step - 0.0036*temp_step}
.nodeset v(xload.xin.xreg.bd)               = {0.406 + 0.892*vdd_step + 0.0040*temp_step}
.nodeset v(xload.xin.xreg.bg)               = {vdd}
.nodeset v(xload.xin.xreg.cmp)              = 0
.nodeset v(xload.xin.xreg.drain)            = {2.466 + 1.093*vdd_step + 0.0006*temp_step}
