# ota sizing

The `ota` is sized by `python3 -m celvo size designs/scia/design.toml` (`celvo/size.py`). The
command takes its targets and the choices for each device role from the `[size]` section of the
design file, reads the gm/ID tables, and writes `designs/scia/sizing.json` together with the
report `doc/scia-sizing.md`. The report gives the procedure, the devices, the predicted figures
at each corner and the study behind the output common mode of 0.8 V. The simulated figures of the
cell, on the schematic and after extraction, are in the datasheet `doc/ota.md`.

## History

The sizes that `celvo size` replaced were worked out on paper on this page and committed in
1a80419, for a common mode of 0.9 V. They had a 40/1 µm input pair at 40 µA a side, an 80 µA tail
and 20 µA cascode branches, drew 193 µA and took 4673.6 µm² of layout. After extraction they held
the three binding rows but missed the stretch row for the gain at the swing edge at `ss_hot`
(69.77 dB), because the cascode M6 of the high output kept only 0.107 V over its saturation
voltage there (`signoff run signoff/scia.toml` and `make explore`, commit 4084e84). The
derivation, its operating point and its corner tables are in this file as of commit eb8bab7.
