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
xota.xm0           592 (0 dB)   223 (0 dB)   466 (0 dB)   754 (0 dB)   644 (0 dB)  
xota.xm1           537 (18 dB)  807 (18 dB)  364 (18 dB)  639 (18 dB)  205 (18 dB) 
xota.xm2           537 (18 dB)  807 (18 dB)  364 (18 dB)  639 (18 dB)  205 (18 dB) 
xota.xm5a          101 (0 dB)   99 (0 dB)    118 (0 dB)   89 (0 dB)    94 (0 dB)   
xota.xm6a          101 (0 dB)   99 (0 dB)    118 (0 dB)   89 (0 dB)    94 (0 dB)   
xota.xm5b          80 (18 dB)   87 (18 dB)   95 (18 dB)   70 (18 dB)   69 (18 dB)  
xota.xm6b          80 (18 dB)   87 (18 dB)   95 (18 dB)   70 (18 dB)   69 (18 dB)  
xota.xm3           507 (0 dB)   252 (0 dB)   248 (0 dB)   770 (0 dB)   413 (0 dB)  
xota.xm4           507 (0 dB)   252 (0 dB)   248 (0 dB)   770 (0 dB)   413 (0 dB)  
xota.xm9           304 (18 dB)  464 (18 dB)  175 (18 dB)  379 (18 dB)  124 (18 dB) 
xota.xm10          304 (18 dB)  464 (18 dB)  175 (18 dB)  379 (18 dB)  124 (18 dB) 
xota.xm7           185 (18 dB)  235 (18 dB)  217 (18 dB)  157 (18 dB)  119 (18 dB) 
xota.xm8           185 (18 dB)  235 (18 dB)  217 (18 dB)  157 (18 dB)  119 (18 dB) 
xota.xm11          524 (0 dB)   424 (0 dB)   286 (0 dB)   744 (0 dB)   238 (0 dB)  
xota.xm12          524 (0 dB)   424 (0 dB)   286 (0 dB)   744 (0 dB)   238 (0 dB)  
xota.xm13          740 (18 dB)  765 (18 dB)  695 (18 dB)  773 (18 dB)  701 (18 dB) 
xota.xm14          740 (18 dB)  765 (18 dB)  695 (18 dB)  773 (18 dB)  701 (18 dB) 
xcmfb.xmc1         834 (0 dB)   566 (0 dB)   647 (0 dB)   1044 (0 dB)  768 (0 dB)  
xcmfb.xmc2         832 (18 dB)  548 (18 dB)  651 (18 dB)  1039 (18 dB) 783 (18 dB) 
xcmfb.xmct         125 (18 dB)  90 (18 dB)   132 (18 dB)  121 (18 dB)  163 (18 dB) 
xcmfb.xmpa         466 (18 dB)  684 (18 dB)  371 (18 dB)  505 (18 dB)  187 (18 dB) 
xcmfb.xmpb         466 (0 dB)   688 (0 dB)   370 (0 dB)   506 (0 dB)   185 (0 dB)  
xcmfb.xmpm         830 (18 dB)  667 (18 dB)  624 (18 dB)  1026 (18 dB) 629 (18 dB) 
xcmfb.xmnd         567 (0 dB)   642 (0 dB)   501 (0 dB)   615 (0 dB)   471 (0 dB)  
worst              80.5         86.7         94.8         69.6         68.6        
supply (uA)        2414         2321         2374         2468         2448        
================== ============ ============ ============ ============ ============
