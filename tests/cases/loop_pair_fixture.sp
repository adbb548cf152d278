differential two-pole loops
*@loop pm_dm_deg xpair dm bp:g2p.3,gcm1.3,gcm3.3 bn:g2n.3,gcm2.3,gcm4.3 ugb=dm_mhz
*@loop pm_cm_deg xpair cm bp:g2p.3,gcm1.3,gcm3.3 bn:g2n.3,gcm2.3,gcm4.3 ugb=cm_mhz
xpair 0 twopair
.end
