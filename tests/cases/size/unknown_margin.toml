# Overlay on designs/scia/design.toml (tests/test_size.py merges it): a reason under a name that
# is no margin of the command, which would never apply, so the command refuses it.
[size.out_of_reach]
noise = "a reason filed under a name the command does not print"
