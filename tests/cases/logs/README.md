# ngspice log cases

Short ngspice logs written for tests/common/measure.test: one good log and one for each way a log can be garbled. The lines follow the form that ngspice 45 prints for `.meas` results and errors.
