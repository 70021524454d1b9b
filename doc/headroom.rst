Headroom on the schematic
=========================

Written by ``make headroom`` (scripts/headroom.tcl) from the headroom bench
of review/review.toml, run with ``--schematic`` at each corner. Each cell
gives the device's V_DS above its V_DS,sat in mV, the lower of the 0 dB and
18 dB settings, and the setting where it falls. The supply current is at
0 dB.

================== ============ ============ ============ ============ ============
Device             tt           ss_cold      ss_hot       ff_cold      ff_hot      
================== ============ ============ ============ ============ ============
xota.xm0           592 (0 dB)   221 (0 dB)   465 (0 dB)   757 (0 dB)   644 (0 dB)  
xota.xm1           495 (18 dB)  772 (18 dB)  310 (18 dB)  607 (18 dB)  158 (18 dB) 
xota.xm2           495 (18 dB)  772 (18 dB)  310 (18 dB)  607 (18 dB)  158 (18 dB) 
xota.xm5a          143 (0 dB)   135 (0 dB)   174 (0 dB)   121 (0 dB)   141 (0 dB)  
xota.xm6a          143 (0 dB)   135 (0 dB)   174 (0 dB)   121 (0 dB)   141 (0 dB)  
xota.xm5b          142 (18 dB)  139 (18 dB)  176 (18 dB)  117 (18 dB)  140 (18 dB) 
xota.xm6b          142 (18 dB)  139 (18 dB)  176 (18 dB)  117 (18 dB)  140 (18 dB) 
xota.xm3           402 (0 dB)   161 (0 dB)   117 (0 dB)   683 (0 dB)   288 (0 dB)  
xota.xm4           402 (0 dB)   161 (0 dB)   117 (0 dB)   683 (0 dB)   288 (0 dB)  
xota.xm9           366 (18 dB)  518 (18 dB)  248 (18 dB)  433 (18 dB)  200 (18 dB) 
xota.xm10          366 (18 dB)  518 (18 dB)  248 (18 dB)  433 (18 dB)  200 (18 dB) 
xota.xm7           186 (18 dB)  236 (18 dB)  218 (18 dB)  157 (18 dB)  122 (18 dB) 
xota.xm8           186 (18 dB)  236 (18 dB)  218 (18 dB)  157 (18 dB)  122 (18 dB) 
xota.xm11          480 (0 dB)   382 (0 dB)   234 (0 dB)   708 (0 dB)   185 (0 dB)  
xota.xm12          480 (0 dB)   382 (0 dB)   234 (0 dB)   708 (0 dB)   185 (0 dB)  
xota.xm13          734 (18 dB)  765 (18 dB)  691 (18 dB)  766 (18 dB)  695 (18 dB) 
xota.xm14          734 (18 dB)  765 (18 dB)  691 (18 dB)  766 (18 dB)  695 (18 dB) 
xcmfb.xmc1         801 (0 dB)   525 (0 dB)   611 (0 dB)   1016 (0 dB)  735 (0 dB)  
xcmfb.xmc2         785 (18 dB)  506 (18 dB)  605 (18 dB)  991 (18 dB)  735 (18 dB) 
xcmfb.xmct         146 (18 dB)  115 (18 dB)  155 (18 dB)  140 (18 dB)  183 (18 dB) 
xcmfb.xmpa         477 (18 dB)  691 (18 dB)  387 (18 dB)  512 (18 dB)  209 (18 dB) 
xcmfb.xmpb         480 (0 dB)   695 (0 dB)   388 (0 dB)   517 (0 dB)   209 (0 dB)  
xcmfb.xmpm         848 (18 dB)  682 (18 dB)  654 (18 dB)  1035 (18 dB) 660 (18 dB) 
xcmfb.xmnd         561 (0 dB)   636 (0 dB)   495 (0 dB)   609 (0 dB)   466 (0 dB)  
worst              142.5        115.2        117.1        116.9        121.6       
supply (uA)        2419         2326         2378         2475         2449        
================== ============ ============ ============ ============ ============
