# Overlay on designs/scia/design.toml (tests/test_size.py merges it): four steps, which end on a
# tail too small for the settling, so the command writes that sizing and names the shortfall.
[corners]
names = ["ss_hot"]

[size]
iterations = 4
