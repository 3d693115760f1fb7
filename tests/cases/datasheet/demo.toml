# Datasheet test case: configuration
include = "tests/cases/datasheet/demo.limits.toml"

[[spec]]
name = "ready"
figure = "wakeup.ready_clocks"
min = 6
max = 6
unit = "clocks"
