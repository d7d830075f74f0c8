# Counter-stepped DCO trace

The files were cut from a dco_codes run at tt on the extracted core
(`signoff sim signoff/tisra_lock.toml dco_codes --corner tt`), which swept all
32 codes in 44.6 us with a smallest step of 6.31 ns.

dco_sweep.txt holds windows 15 to 19 of the counter's log, the changes to codes
30, 31, 29, 27 and 25, renumbered from 0. dco_codes.txt holds the rows of the
bench's table (time, VH, DCO_CLK) from 700 ns before the first of those changes
to 50 ns after the last, keeping only the two rows on either side of each
DCO_CLK crossing of 0.6 V. The crossings, and so the periods, are the same as
in the whole table.

periods.txt gives the period of codes 30, 31, 29 and 27 in ns, as the
measurement read them from the whole run.
