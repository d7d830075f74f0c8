# Drawn core LVS refused by the array's wire loads

## Failure

The drawn core passes DRC, but its LVS in tisra_matched.toml fails before any comparison with "the schematic holds ideal elements, which can't be drawn: XAP/XW0, XAP/XW1, ... and 131 more" (`signoff run signoff/tisra_matched.toml --only drc,lvs`).

## Cause

tisra_array still carries its estimated wire loads, 34 cparasitic elements in each half array (XW0 to XW31 on the taps, XWA on the drive end and XWB on the cap end). A cparasitic is an ideal capacitor, which no layout can match, and once the core is drawn the extraction supplies the real wiring instead. The drive_settle bench instantiates tisra_array directly and relies on the same loads.

## Fix

The 136 wire loads were deleted from tisra_array, and LVS then matched in the sign-off run: 536 devices and 145 ports (`signoff run signoff/tisra_matched.toml --only drc,lvs`). Benches on the schematic, drive_settle among them, now run without the estimates, and every bench in the models configuration runs on the extraction.

The extraction (`signoff extract signoff/tisra_matched.toml tisra_matched`, summing the wiring capacitors on each net) puts 106 fF to 117 fF on each capacitor node against the 20 fF that XWB estimated, and 88 fF to 116 fF on each drive end against 8 fF for XWA. The tap nodes carry 2.6 fF to 5.4 fF against 3 fF.
