Hand-written inputs of tests/test_datasheet.py: a sign-off run's values.csv and table.md (rows of the project's
configuration, figures made up), a tone run's values, the model bench's response.csv files (tt nominal, two tt
samples on different grids, ss_hot), a tone bench's tone_model.csv, and garbled forms of each that must fail.
