* stand-ins for the kit's devices: every MOS terminal tied to the bulk through 1 Gohm, so that the
* nodes keep the voltages the sources give them

.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 m=1
rd d b 1g
rg g b 1g
rs s b 1g
.ends

.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 m=1
rd d b 1g
rg g b 1g
rs s b 1g
.ends

.subckt cap_cmim plus minus w=1u l=1u
c1 plus minus 1f
.ends
