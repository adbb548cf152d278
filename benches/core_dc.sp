tl_core DC grid of input currents
.option method=gear reltol=1e-4

* STIMULI
vdd vdd 0 {vdd}
igxp 0 gxp 1.2u
igxn 0 gxn 1.2u
igyp 0 gyp 1.2u
igyn 0 gyn 1.2u
ibias_a 0 ibias_a 1.6u
ibias_b 0 ibias_b 1.6u
ib_core 0 ib_core 1.2u
vop iop 0 1.2
von ion 0 1.2

xdut vdd 0 gxp gxn gyp gyn ibias_a ibias_b ib_core iop ion tl_core

.control
set num_threads=1
let supply_ua = 0
echo "ix_a,iy_a,iop_a,ion_a" > core_dc.csv

* GRID
* The gm outputs are I0 + Ix/2 and I0 - Ix/2 because each core input carries both branches.
foreach ix -1.6e-6 -0.8e-6 0 0.8e-6 1.6e-6
  foreach iy -1.6e-6 -0.8e-6 0 0.8e-6 1.6e-6
    let xp = 1.2e-6 + $ix / 2
    let xn = 1.2e-6 - $ix / 2
    let yp = 1.2e-6 + $iy / 2
    let yn = 1.2e-6 - $iy / 2
    alter igxp dc = $&xp
    alter igxn dc = $&xn
    alter igyp dc = $&yp
    alter igyn dc = $&yn
    op
    let iop_a = i(vop)
    let ion_a = i(von)
    echo "$ix,$iy,$&iop_a,$&ion_a" >> core_dc.csv
    let supply_now = -i(vdd) * 1e6
    if supply_now > supply_ua
      let supply_ua = supply_now
    end
    if $ix = 1.6e-6
      if $iy = 1.6e-6
        let gain_err_pct = ((iop_a - ion_a) / 2 / 0.8e-6 - 1) * 100
      end
    end
  end
end

* FIGURES
print gain_err_pct
print supply_ua
.endc
.end
