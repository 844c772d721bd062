# logic: the logic bench ran on tables of an earlier dco

The logic bench's dco tables were measured before the dco's later changes and carried nothing that tied them to a netlist, so the bench went on passing on a plant that no longer existed.

- **Symptom.** At tt band 15 ran at 848.5 MHz in the table against 1019.0 MHz on today's netlist, and the band of N = 21 was 14 against 13 today (N = 14: 11 against 10). At ss band 15 reached 598.8 MHz in the table and 715.8 MHz today, so the case unreachable_high_ss_n25 (625 MHz) judged an N that today's dco reaches. At ff band 15 reached 1160.0 MHz against 1401.0 MHz.
- **Fix.** The tables were regenerated with dco_tables.py at every corner and midway_table.py. Each table's first line names the sha256 of the circuits/dco.sp it was measured on, and the bench counts the tables that name no hash or another one (`plant_hash_mismatches`, limit 0). The ss case moved to N = 31 (775 MHz, 7% beyond band 15 at fine 0), and every unreachable case now checks that its target lies at least 1% beyond the table.
- **Run.** `python3 tb/logic/dco_tables.py --corner tt`, and `--corner ss --fine-every 4` and `--corner ff --fine-every 4`, the three at once, one ngspice each: 1877, 1412 and 1471 CPU seconds (printed cpu_s, 47, 38 and 39 minutes of wall time on a loaded machine). Then `python3 tb/logic/midway_table.py`.
- **Hash without comments.** The first hash was taken over the whole file, so the corrected notes in circuits/dco.sp (comments only, after the tables were measured) staled every table. The hash is now taken without comment lines and blank lines, in dco_tables.py and tb/run.sh alike. The first lines of the committed tables were rewritten to that hash, which is the same for the netlist they were measured on (commit 081af99) and for today's, because only comments differ between the two.
