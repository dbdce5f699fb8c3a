* mobiq's leaf cells, as signoff/mobiq.toml lists them. Signoff supplies these itself (lcvco as its
* drawn block's extraction), so pll.spice and clockgen.spice hold only the levels above them and a
* deck run outside signoff includes this file first
.include bias.spice
.include pfd.spice
.include cp.spice
.include preset.spice
.include lf.spice
.include lcvco.spice
.include coil.spice
.include cmfb.spice
.include cm_dac.spice
.include cm_cmp.spice
.include cml2cmos.spice
.include tspc16.spice
