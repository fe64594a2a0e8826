# Attempts at the rows still missed

A row of the specification that still misses at a corner after three recorded attempts stays in the pending list with its best figure while the layout and flow go on. This page records the attempts: what was changed, the figure before and after, and why the row still misses. Each figure names its run and says whether it comes from the model or the schematic.

The attempts are the same for every row, because each one changed the whole loop:

| Attempt | Design | Run |
|---|---|---|
| 1 | first landed two-run `loop` bench, first-cut blocks, the logic's ALIGN with four-cycle windows | clean-clone CI run of commit 200bbea |
| 2 | settling run in TRACK from measured presets, hand-over at a differential peak, ALIGN's tap search from tap 0, g read a whole reference period after each pulse, the lock flag qualified on short count windows, temperature tables in the model | clean-clone CI runs of commits 153729f, 198f06f and 487e26e (the last one's figures below) |
| 3 | ATTEMPT3 | ATTEMPT3RUN |

ROWS
