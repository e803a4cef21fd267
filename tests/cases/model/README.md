# Fitted models

`model_tt.json`, `model_ss_cold.json` and `model_ff_hot.json` are copies of the `model.json` that
the model bench wrote at each corner, run with `signoff sim` at commit 1927410.
`model_garbled.json` is the ss_cold file cut after its first 400 characters.
