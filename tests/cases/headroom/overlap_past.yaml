# dac10 at V_FS = 0.507 V, whose windows overlap by less than 50 mV
name: dac10
kit: sky130
bits: 10
segmentation: {msb: 6, lsb: 4}
full_scale_v: 0.507        # each output, code 1023 minus code 0
vref_v: 0.5
unit_current_a: 2.0e-6
supply_v: {min: 1.62, nom: 1.8, max: 1.98}
temperature_c: {min: -40, max: 125}
inl_yield: {yield: 0.999, at_lsb: 0.5}
load_f: 2.0e-12            # per output

# headroom allocation of the unit stack at the design point; nilstar headroom widened the
# plan's 0.17 V cascode and 0.15 V switch to these, and starts the LSB switch at 1/16
unit:
  cs_vdsat_v: 0.30
  cas_vdsat_v: 0.10
  cas_length_um: 0.5

# switch pair of every cell (pfet_01v8_lvt) and its drive's low rail VSWL
switch:
  length_um: 0.35
  vdsat_v: 0.10              # MSB switch at 16 I_u
  vswl_decoupling_f: 400.0e-12
