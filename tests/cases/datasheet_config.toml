include = "signoff/loop.limits.toml"

[[bench]]
name = "wake"
deck = "benches/wake.sp"

[[spec]]
name = "lock_cold"
figure = "wake.lock_ns"
max = 600
unit = "ns"
about = "Lock at -40 C"
corners = ["ff_1v98_85"]
reason = "one crossing more"
at = {temp = -40, ref_offset = 5e6}
