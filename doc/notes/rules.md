# Kit rule measurement

layout/rules.py measures two rules of the kit on a flattened GDS layout, independently of the kit's own DRC run. It reads the file with the klayout module, flattens the top cell, measures the latch-up reach of substrate ties (LU.b) and the space beside wide metal lines, and prints one line a rule and a verdict line last.

For LU.b it finds the largest distance from any point of N+ outside a well to the nearest substrate tie. The tie set is grown by a 1024-sided polygon that stands in for a circle, and a bisection on its radius finds the smallest radius that covers every part of the N+ area. The vertices are rounded towards the centre, so the figure can only read long, by less than 1.5 nm at the 20 um limit. The verdict is taken from one separate growth by exactly 20 um.

For each metal layer it keeps the wide lines, checks the space from every shape on the layer to them over a parallel run above the limit, counts the merged violation markers and reports the smallest space it found. The smallest space is searched out to twice the limit of its tier, so a neighbour farther away reads as "no neighbour within" that distance.

## Rules

| Rule | Layer | Wide line | Parallel run | Minimum space |
|---|---|---|---|---|
| LU.b | Activ | | | N+ within 20 um of a substrate tie |
| M1.e | Metal1 | wider than 0.3 um | above 1 um | 0.22 um |
| M1.f | Metal1 | wider than 10 um | above 10 um | 0.6 um |
| Mn.e | Metal2 to Metal5 | wider than 0.39 um | above 1 um | 0.24 um |
| Mn.f | Metal2 to Metal5 | wider than 10 um | above 10 um | 0.6 um |
| TM2.bR | TopMetal2 outside IND | wider than 5 um | above 50 um | 5 um |

The rule texts are those of the IHP SG13G2 Open Source Layout Rules (Rev. 0.4), sections 5.16 (Metal1), 5.17 (Metal(n=2-5)), 5.25 (TopMetal2) and 7.2.2 (Additional Rules for Substrate and NWell Ties). A violation is a space below the minimum, so a space of exactly the minimum passes.

## Definitions taken from the kit

| Term | Definition | Source |
|---|---|---|
| PWell | everything outside NWell (31/0) and PWell:block (46/21), less a 1 nm ring along each DigiSub (60/0) edge | general derivations of the kit's KLayout DRC deck |
| N+ outside a well | Activ (1/0) outside pSD (14/0) and nSD:block (7/21), inside PWell | the same derivations, and the layout rules, section 4.2 |
| substrate tie | Activ inside pSD and inside PWell | the same |
| wide line | the part of a shape that survives a shrink by half the width and a regrowth by the same amount | Metal1, Metal(n) and TopMetal2 tables of the deck |
| parallel run | the projected length of one facing edge on the other, which must exceed the run limit | the same |
| layer numbers | GDS layer and datatype of each drawing | the layout rules, section 2 (Layer Table), and the kit's KLayout layer properties |

Section 4.2 of the layout rules also counts PWell:drawing as PWell and nSD:drawing as N+ implant. The deck leaves both out and the script follows the deck.

The script differs from the deck in three ways that make it stricter or plainer:
- It flags every part of N+ that lies beyond 20 um, as the rule text reads. The deck flags only N+ shapes of which no part lies within reach, so a long diffusion that starts near a tie passes there.
- The reach is Euclidean. The deck grows the ties in 0.5 um octagonal steps, which reach slightly farther along the diagonals.
- It always runs. In the deck LU.b, M1.e, M1.f, Mn.e and Mn.f are skipped in a precheck run, TM2.bR runs only with the recommended rules, and section 7.2 notes that latch-up rules are not checked by default.

## Running it

Run it with the interpreter that has the klayout module:

    $PYTHON_EXE layout/rules.py build/layout/rom_array.gds rom_array

The top cell can be left out when the file has only one. The progress lines come first, then one line a rule and the verdict.

| Exit code | Verdict line | Meaning |
|---|---|---|
| 0 | RULES PASS | both rules hold |
| 1 | RULES FAIL: names | a rule is violated, and the rule lines give the count and the first location |
| 2 | RULES CANNOT RUN: reason | missing, empty or garbled file, no top cell, an unknown or ambiguous top cell, N+ outside a well in a layout with no pSD at all, a rule dimension off the database grid, or a crash |

A rule that finds nothing to measure says so on its own line ("no N+ outside a well", "no shapes", "no line wider than 0.3 um"), and the verdict line then reads "RULES PASS, nothing to measure on" followed by those rules. You should read that list, because a layer missing from a layout by mistake shows up only there.

## Tests

tests/test_layout_rules.py builds 46 small layouts with klayout.db in a temporary folder and runs the script on each in a subprocess. The tests run under plain python3 with pytest, and call the script through $PYTHON_EXE (or /opt/eda/bin/python). They fail when neither has the klayout module.

| Group | Cases |
|---|---|
| LU.b reach | far edge of N+ at 19.9 and 20.1 um from a tie, the same through a subcell placed at an offset, diagonal reaches of 19.80 and 20.08 um, N+ in an NWell or under PWell:block 44 um away, the same N+ with the NWell removed, N+ with no tie, no N+, N+ with no pSD layer |
| LU.b worst | 19.5 and 19.9 um in both orders, 19.5 and 20.1 um in both orders |
| Metal1 | 0.31 um line with a neighbour at 0.21 and 0.23 um over 1.1 um, at 0.21 um over 0.9 and exactly 1.0 um, lines of 0.29 and 0.30 um, neighbours at 0.23 and 0.25 um in both orders, two violations, a wide line with narrow branches |
| Metal2 to Metal5 | 0.40 um line with a neighbour at 0.23 and 0.25 um over 1.1 um on each layer, a 0.39 um line |
| 10 um tier | Metal1 and Metal3 at 0.59 and 0.61 um over 11 um, 0.59 um over 9.9 um |
| TopMetal2 | 5.1 um line with a neighbour at 4.9 and 5.1 um over 51 um, 4.9 um over 49 um, the line inside IND |
| inputs | missing file, text file, header followed by noise, truncated GDS, empty file, no cell, two top cells, unknown top cell, 10 nm database grid |

`python3 -m pytest -q tests/test_layout_rules.py` passed 54 tests in about 13 s.

## Result on the drawn array

The script was run on build/layout/rom_array.gds (top cell rom_array, 13.16 um by 12.77 um) as drawn at the time of writing. Layers Metal3 to TopMetal2 are not drawn in the array and were not measured.

| Rule | Figure | Limit | Result |
|---|---|---|---|
| LU.b | largest distance 4.980 um from the merged cell diffusion to the two tie rows | 20 um | pass |
| Metal1 | 128 lines wider than 0.3 um, no neighbour within 0.44 um over a run above 1 um, no line wider than 10 um | 0.22 um | pass, 0 violations |
| Metal2 | no line wider than 0.39 um | 0.24 um | nothing to measure |
| Metal3 to Metal5, TopMetal2 | no shapes | | nothing to measure |

The verdict line was "RULES PASS, nothing to measure on Metal2, Metal3, Metal4, Metal5, TopMetal2" with exit code 0.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| a test expected the 0.22 um tier to report a 0.59 um space beside a 10 um line | that tier searches only out to 0.44 um, so the neighbour is seen by the 10 um tier alone | the test now checks that the two tiers are reported apart |
| an altered script that took a run of exactly 1 um as above the limit still passed every test | no case sat on the run boundary | a neighbour at 0.21 um over exactly 1.0 um was added, which must pass |
| an altered script without the database grid check still passed every test | no case used a coarser grid | a layout on a 10 nm grid, where half of 0.39 um falls between grid points, was added, which must exit 2 |

Altered scripts that took the largest space instead of the smallest, flagged only N+ shapes with no part in reach, ignored NWell or used a square reach were each caught by the tests.
