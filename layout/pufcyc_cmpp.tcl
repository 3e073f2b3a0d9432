# Pufcyc PMOS-input comparator layout (Magic)
# The drawing procedures (cmp_draw, mirror) are layout/pufcyc_cmpn.tcl's.

set CMP_LIB 1
source [file join [file dirname [file normalize [info script]]] pufcyc_cmpn.tcl]

# ---- pufcyc_cmpp, bottom to top ----
# As cmpn, upside down: the NOR latch's NMOS; the NMOS latch pair M5 M6 (2 x 0.5 um each)
# with the reset devices; the PMOS latch pair M3 M4 (2 x 1 um each) with the NOR latch's
# PMOS and the clock inverter; the input pair M1 M2 (2 x 0.5 um each, the tail split in two
# halves outside). Pairs interdigitated ABAB between dummies, mirror images about the axis.
set pairs {{XA XB} {SA SB} {INP INN} {Q QB} {N1 N2}}
array set SWAP {}
foreach p $pairs { lassign $p a b; set SWAP($a) $b; set SWAP($b) $a }
set r1 {tap {XM9 0.3 4 {VSS XA} CLKB XM10} {XM7 0.3 4 {VSS SA} CLKB XM8}
        {DB1 0.5 0.13 {VSS VSS} VSS DB2} {XM5A 0.5 0.13 {SA VSS} SB XM6B} {XM6A 0.5 0.13 {SB VSS} SA XM5B}}
set r2 {tap {XM11 1.2 0.13 {VDD N1} SA XM15} {XM12 1.2 0.13 {N1 Q} QB XM16}
        {DC1 1 0.13 {VDD VDD} VDD DC2} {XM3A 1 0.13 {SA XA} SB XM4B} {XM4A 1 0.13 {SB XB} SA XM3B}}
set r3 {tap {XMTA 0.5 2 {VDD TL} CLKB XMTB}
        {DA1 0.5 0.5 {VDD VDD} VDD DA2} {XM1A 0.5 0.5 {XA TL} INP XM2B} {XM2A 0.5 0.5 {XB TL} INN XM1B}}
set rows [list \
    [list nmos down {tap {XM13 0.4 0.13 {VSS Q} SA} {XM14 0.4 0.13 {Q VSS} QB}} \
        {{XM18 0.4 0.13 {N3 QB} Q} {XM17 0.4 0.13 {QB N3} SB} {XM20 0.8 0.13 {N3 VSS} EN} tap
         {XMI1 1 0.13 {CLKB VSS} CLK} tap}] \
    [list nmos up $r1 [mirror $r1]] \
    [list pmos down $r2 [concat [mirror $r2] {{XM19 0.6 0.13 {VDD QB} EN} {XMI2 2 0.13 {CLKB VDD} CLK} tap}]] \
    [list pmos down $r3 [mirror $r3]]]
cmp_draw pufcyc_cmpp $rows $pairs {VDD VSS TL CLKB} {VDD VSS CLK INP INN Q QB EN}
quit -noprompt
