* the project's one gmin floor, the value of [spice] options in signoff/sulk.toml
.option gmin=1e-17
