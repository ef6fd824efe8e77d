# Layout rule check for latch-up ties and wide lines

We check two of the kit's layout rules on our own drawn cells with layout/check_rules.py, a short KLayout Python script. The kit's full DRC deck is run by the sign-off command. This script is a smaller and faster check that we can run after every change to a cell, and its counts are simple to compare between runs. Both rules are taken from the SG13G2 Layout Rules (Rev. 0.4), section 7.2.2 for LU.b and sections 5.16, 5.17 and 5.25 for the wide-line spacing.

```
python3 layout/check_rules.py build/layout/column_mux.gds
python3 layout/check_rules.py some.gds --top CELL
```

The whole hierarchy under the top cell is flattened before it is checked. `--top` is needed only when the file holds more than one top cell. The script prints two figures on stdout and one line on stderr for every violation, with its rule, layer and location in um.

| output | meaning |
|---|---|
| `lu_b_violations = N` | N+ areas with some part more than 20 um from a substrate tie |
| `wide_spacing_violations = N` | gaps beside wide lines that are narrower than the rule allows |

Violations do not change the exit status, which is 0 whenever the check ran. A missing file, a file that does not start with a GDS header record or that KLayout cannot read, a layout without a top cell, several top cells without `--top`, and a `--top` cell that is not in the file all end the script with status 1, an `error:` line on stderr and no figures. A layout without any N+ outside NWell counts 0 LU.b violations, and a note says so on stderr.

## Layers

The numbers are those of the kit's layer properties.

| layer | GDS layer/datatype |
|---|---|
| Activ | 1/0 |
| nSD | 7/0 |
| nSD:block | 7/21 |
| pSD | 14/0 |
| IND | 27/0 |
| NWell | 31/0 |
| PWell:block | 46/21 |
| Metal1 to Metal5 | 8/0, 10/0, 30/0, 50/0, 67/0 |
| TopMetal2 | 134/0 |

## LU.b

Every part of an N+ area outside an n-well must lie within 20 um of a substrate tie. N+ is Activ under nSD, together with Activ that is covered by neither pSD nor nSD:block. A substrate tie (the kit's ptap) is Activ under pSD. Both are then taken outside NWell and outside PWell:block, as the kit's deck does. A tie needs no contact to count.

Each N+ area is first compared with the ties grown by 20 um along x and, separately, along y. These strips never reach farther than 20 um, and in a normal cell they cover every N+ area. Whatever is left is compared with the ties grown by a true 20 um circle. The circle is drawn as a 256-gon with its corners on the circle, so between corners it falls short of 20 um by up to 1.5 nm, and a point that close to the limit can be flagged. An N+ area counts as one violation if any part of it is left over, and the stderr line gives the area and the box around the part that is too far.

For example, a 9 um by 15 um N+ area whose nearest edge is 9 um from a 1 um tie fails, because its far corner is 22.8 um from the tie.

The kit's deck grows the ties in 0.5 um octagon steps and flags only N+ areas that lie wholly outside the grown ties. The rule text says any portion of N+, so our script is stricter here and can report areas that the kit's deck passes.

## Wide-line spacing

A line counts as wide where it is wider than the rule's width, and the minimum space applies beside it only where the facing edges run parallel for more than the rule's run. One wide line is enough.

| rule | layer | line wider than | parallel run above | minimum space |
|---|---|---|---|---|
| M1.e | Metal1 | 0.3 um | 1 um | 0.22 um |
| M1.f | Metal1 | 10 um | 10 um | 0.6 um |
| M2.e to M5.e | Metal2 to Metal5 | 0.39 um | 1 um | 0.24 um |
| M2.f to M5.f | Metal2 to Metal5 | 10 um | 10 um | 0.6 um |
| TM2.bR | TopMetal2 | 5 um | 50 um | 5 um |

The wide parts of a layer are found by shrinking it by half the rule's width and growing it back, so that a line of exactly the rule's width drops out. The layer is then measured against its wide parts with a Euclidean separation check whose projection of one edge onto the other must exceed the run by at least 1 nm, as in the kit's deck. A gap between two wide lines is found once from each side, so the gaps are merged and each counts once. The stderr line gives the smallest space found in the gap and the centre of the gap.

The measurement is not shielded by shapes in between, because the wide parts lie on the layer's own edges and would otherwise shield every gap. A line in between is then measured through. Only M1.f leaves room for one (a 0.16 um line with 0.18 um spaces fills 0.52 um), so such a Metal1 case can be reported where the kit's deck would pass it. TopMetal2 inside IND is not taken as a wide line, following note 1 of the TopMetal2 rules. TM2.bR is a recommended rule that the kit's deck checks only on request, and our script always checks it.

## Tests

tests/test_check_rules.py draws each case with KLayout into a temporary folder and checks the counts: N+ at 19 um and 21 um from a tie along an axis and along the diagonal, N+ inside NWell, the far corner above, every wide-spacing rule on both sides of its space, width and run, TopMetal2 inside IND, and the files that must be refused. The whole file runs in a few seconds.
