# Flow report cases

The `clean` folder holds the final reports of one ORFS run of pufra_cal (`flow/run.sh`), cut down to the metrics that the reader takes. The DRC report in `violations` is detailed routing's own after a single iteration on the same run's global route (39 violations), and its metric file is typed to match. `swapped` exchanges the two corners' slack tables of `clean`, so the worse corner changes sides. `negative` is written in the same format with a setup miss at the slow corner and a removal miss at the fast one.
