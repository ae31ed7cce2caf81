# the unmet list of the small brief: X1's test fails for its listed reason, X3 is not built
[[unmet]]
id = "X1"
status = "failing"
tests = ["tests/test_sample.py::test_density"]
match = "Metal1 density 12\\.0 % below 35 %"
figure = "Metal1 density after fill"
measured = "12.0 %"
reason = "planted: the sample's fill is sparse"

[[unmet]]
id = "X3"
status = "not built"
figure = "the third row"
measured = "-"
reason = "planted: nothing proves it"
