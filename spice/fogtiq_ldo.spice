* ----------------------------------------------------------------
* fogtiq_ldo.spice
* Regulator for the 1.2 V quantizer rail
* ----------------------------------------------------------------

.subckt fogtiq_ldo vin vref vreg eq_b vss

* ---------------------------------------------------------------- bias and soft start
xbias   vin  vbp  vcn   su     rdy    vss                 fogtiq_ldo_bias
xsoft   vin  vbp  su    vramp  vss                        fogtiq_ldo_soft

* ---------------------------------------------------------------- loop
xamp    vin  vbp  vcn   vref   vramp  vfb   gate  vss     fogtiq_ldo_amp
xpower  vin  rdy  gate  vreg   vfb    vss                 fogtiq_ldo_power

* ---------------------------------------------------------------- load
xbal    vreg eq_b  vss                                    fogtiq_ldo_balance

.ends fogtiq_ldo
