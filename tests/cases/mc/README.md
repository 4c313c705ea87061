# Mismatch report cases

The inputs of `tests/test_mc_report.py` are run folders of the same form as those that `signoff sim` leaves,
written by `make_cases.py` from the tables at its top. The tests write them into a temporary folder on each
run, because the project's `.gitignore` leaves out every folder named `spec`. They can be written out for
reading with `python3 tests/cases/mc/make_cases.py OUT_DIR`.

Every case has three samples at each of the corners tt, ss_cold, ss_hot and ff_hot. The `small` case holds
these failures against the specification's limits:

| Row | Failing samples |
|---|---|
| `residual_offset` (at most 2 mV) | ss_hot sample 2 (2.3 mV) |
| `decision_time` (at most 3 ns) | ff_hot sample 3, whose run printed no value |
| `sndr` (at least 72 dB) | ss_hot sample 2 (71.5 dB) |
| `offset_before_trim` (stretch, at most 25 mV) | ss_hot sample 3 (26.5 mV), ff_hot sample 2, whose run folder is missing |

The other cases each break one input: a value that is not a number (`garbled_value`), a header without the
`netlist` column (`bad_header`), a line with two fields (`short_line`), a place that is neither a corner nor
a sample (`bad_where`), a value given twice (`twice`), no `values.csv` (`no_table`), a row with no values
(`empty_row` and `empty_model`). Each of them must make the report fail.
