* mobiq's leaf cells as signoff/mobiq.toml simulates them: lcvco as its drawn block's extraction,
* folded (make layout), and the other cells as schematics. Runs outside signoff that stand for the
* signed-off netlist (the plant's cases, the tuning table and the plots) include this file
.include ../build/layout/lcvco_extracted.spice
.include bias.spice
.include pfd.spice
.include cp.spice
.include preset.spice
.include lf.spice
.include coil.spice
.include cmfb.spice
.include cm_dac.spice
.include cm_cmp.spice
.include cml2cmos.spice
.include tspc16.spice
