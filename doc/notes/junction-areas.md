# Junction areas of the periphery

## 1 Convention

Every MOSFET of the row decoder, the sense column and the write driver carries as, ad, ps and pd. A device given
as = 0 takes the kit's default instead, which for one finger is a whole contacted end of z1 = 0.34 um on both sides
(as = ad = 0.34 w, ps = pd = 2 w + 0.68 um). That default is right for a lone device but overstates every shared
contact and every series node.

The three netlists follow the lengths below, where w is the width of the device (of the whole device for the
two-finger drain).

| Node | Length | Held by | Area | Perimeter |
|---|---|---|---|---|
| contacted end | 0.34 um | one device | 0.34 w | 2 w + 0.68 um |
| contact shared by two gates of equal width | 0.38 um | half each | 0.19 w | w + 0.38 um |
| uncontacted series node (stack) | 0.18 um | half each | 0.09 w | w + 0.18 um |
| drain between the two fingers of an ng = 2 device | 0.38 um | one device | 0.19 w | w + 0.76 um |

A contact between two gates is 0.38 um long (the 0.16 um contact and 0.11 um to each gate). This is the kit's z2 and
the length the drawn bitcell and sense column extract to. Devices of different widths keep their own contacts, as
in Drawn core: failures met while drawing, section 2. The two-finger drivers (RWL, WWL, the replica RWL) and the row
header have their drain in the middle, so their values equal the kit's own for ng = 2. The header's middle is VVDD,
which keeps the floating row supply light.

Perimeters include the gate edge. The kit's PSP models run with swjuncap = 3, which takes the STI edge as ps / ng - W
and the gate edge as W. A perimeter without the gate edge therefore loses one width of STI edge, and a series node
given only its 0.18 um of sides comes out negative and is clipped to zero.

## 2 Values corrected

The devices that already carried junction values were brought onto the same convention.

- Every series node perimeter (0.18 um in the decoder, 0.255 um and 0.33 um in the sense column) lacked the gate
  edge. It is now w + 0.18 um.
- The NAND3 and NAND2 pull-down stacks of the decoder gave their output and VSS ends as half of a shared contact,
  although no device shares them. They are now whole contacted ends (0.306p for the 0.9 um stacks).
- In the sense column, XSN shares its VSS contact with XFN1, and XLN shared one with XIN1 until the output latch was
  redrawn in one slice (doc/notes/drawn-core.md, section 4.4). Both pairs were of equal width.

The replica wordline's 32 gate loads have drain, source and bulk on VSS, so their junctions carry no charge. They are
given contacted ends only so that no card is left on the default.

## 3 Drawn leaves

The sense column and the write driver are drawn, and sign-off simulates their extracted netlists, so their schematic
values matter only to a bench run on the schematic. The drawn column gives every device its own contacted ends, draws
its series nodes 0.38 um long and widens the contacted ends of the 0.15 um devices (0.1005p each against 0.051p in the
schematic). LVS does not compare as, ad, ps or pd (the kit's netgen setup deletes them), and both leaves still match.

## 4 Runs

The decoder figures come from the schematic (`signoff sim signoff/dabram.toml rowdec --corner tt,ss,ff,sf,fs`),
before the change in build/junction/rowdec_before and after it in build/junction/rowdec.

| Corner | decode_ok before | decode_ok after | rwl_delay before | rwl_delay after |
|---|---|---|---|---|
| tt | 768 | 768 | 0.685 ns | 0.687 ns |
| ss | 768 | 768 | 0.991 ns | 0.994 ns |
| ff | 768 | 768 | 0.119 ns | 0.120 ns |
| sf | 768 | 768 | 0.769 ns | 0.771 ns |
| fs | 768 | 768 | 0.592 ns | 0.594 ns |

The row write (`signoff sim signoff/dabram.toml write --corner sf`, 30 mismatch samples at 0.8 V) runs the decoder
and the control as schematics and the drawn bitcell and write driver as extracted. The runs are
build/junction/write_before and build/junction/write. The means are taken over the 30 samples' write_time_ns.

| Point | Mean before | Mean + 3 sigma before | Mean after | Mean + 3 sigma after |
|---|---|---|---|---|
| sf, 0 C | 0.687 ns | 0.792 ns | 0.692 ns | 0.791 ns |
| sf, 70 C | 0.586 ns | 0.661 ns | 0.589 ns | 0.660 ns |

The drawn leaves were signed off from their extracted netlists (`signoff run signoff/dabram_wdrv.toml` and
`signoff run signoff/dabram_sense.toml`) before the change, in build/junction/wdrv_before and
build/junction/sense_before, and after it, in build/junction/wdrv and build/junction/sense.

| Configuration | Row | Before | After | Verdict after |
|---|---|---|---|---|
| dabram_wdrv | slowest WBL or WBLB edge at ss | 0.818 ns | 0.818 ns | SIGNOFF PASS |
| dabram_sense | SAE to Q at ss | 2.097 ns | 2.097 ns | SIGNOFF OPEN (sae_to_q only) |

Both leaves show zero DRC errors and an LVS match, and their bench figures are unchanged because
they come from the extracted layout. The schematic values were exercised once each on the schematic at ss after the
change (`signoff sim` with `--schematic`, in build/junction/sense_schematic and build/junction/wdrv_schematic): SAE to
Q 1.401 ns and the slowest bitline edge 0.329 ns, with read 0 and read 1 both correct.
