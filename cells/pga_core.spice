* pga_core OTA with its CMFB

.subckt pga_core inp inn outp outn sensep sensen vocm nbias ncas pbias pcas ptail ntail crossed vdd vss
xota inp inn outp outn cmctl nbias ncas pbias pcas ptail o1n o1p topn topp vdd vss pga_ota
xcross o1p o1n topp topn crossed vdd vss pga_cross
xcmfb sensep sensen vocm cmctl ntail vdd vss pga_cmfb
.ends pga_core
