{% from "macros.j2" import fet %}
* Linearized weak-inversion OTA cell: native pair, degeneration diodes, bump pair,
* symmetrical low-voltage cascode mirrors. The tail is in vga_bank.
.subckt vga_ota inp inn out tail vcn vcp vdd vss

* input pair
{{ fet("xpair_p", "da inp sa vss", s.ota.pair) }}
{{ fet("xpair_n", "db inn sb vss", s.ota.pair) }}

* degeneration diodes
{{ fet("xdeg_p", "sa sa tail vss", s.ota.degeneration) }}
{{ fet("xdeg_n", "sb sb tail vss", s.ota.degeneration) }}

* Bump pair, its current goes to vdd. It is two stacks with the gate order swapped, because
* a single series stack passes a current that is not even in the input and gives HD2.
{{ fet("xbump1_lo", "bm1 sa tail vss", s.ota.bump) }}
{{ fet("xbump1_hi", "vdd sb bm1 vss", s.ota.bump) }}
{{ fet("xbump2_lo", "bm2 sb tail vss", s.ota.bump) }}
{{ fet("xbump2_hi", "vdd sa bm2 vss", s.ota.bump) }}

* PMOS mirror inputs, cascoded so that every PMOS mirror device sees the same VSD
{{ fet("xload_p", "ya da vdd vdd", s.ota.pmos_load) }}
{{ fet("xlcasc_p", "da vcp ya vdd", s.ota.pmos_cascode) }}
{{ fet("xload_n", "yb db vdd vdd", s.ota.pmos_load) }}
{{ fet("xlcasc_n", "db vcp yb vdd", s.ota.pmos_cascode) }}

* PMOS copies
{{ fet("xcopy_p", "pc da vdd vdd", s.ota.pmos_load) }}
{{ fet("xcasc_p", "out vcp pc vdd", s.ota.pmos_cascode) }}
{{ fet("xcopy_n", "pn db vdd vdd", s.ota.pmos_load) }}
{{ fet("xccasc_n", "nd vcp pn vdd", s.ota.pmos_cascode) }}

* NMOS mirror
{{ fet("xdiode_n", "xn nd vss vss", s.ota.nmos_mirror) }}
{{ fet("xdcasc_n", "nd vcn xn vss", s.ota.nmos_cascode) }}
{{ fet("xmirror_n", "nc nd vss vss", s.ota.nmos_mirror) }}
{{ fet("xcasc_n", "out vcn nc vss", s.ota.nmos_cascode) }}
.ends vga_ota
