# Test cases

Inputs that the project writes for its tests.

| Case | Used by | What it is |
|---|---|---|
| logs/ | measure.test | ngspice logs, one good and one for each way a log is garbled |
| ideal_capacitor.sp | capacitance.test | the characteriser's input ramp into an ideal capacitor |
| adder4.v | yosys.test | a four-bit adder that Yosys maps to each written Liberty |
| small.lib | libread.test | a small Liberty written for this test: a template, an arc with a `when` and one without, comments and backslash-newlines, and cells whose tables or names are garbled |
