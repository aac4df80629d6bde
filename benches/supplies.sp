* supplies
vdda vdda_src 0 {vdd}
vpush vdda_bus vdda_src pwl(0 0 {tpush} 0 {tpush + 1n} {dpush})
vmeas_vdda vdda_bus vdda 0
vpsc vpsc 0 {vdd}
