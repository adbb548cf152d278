two-pole loop fixture
*@loop pm_deg xloop single b:g2.3 ugb=cross_mhz
xloop 0 twopole
.end
