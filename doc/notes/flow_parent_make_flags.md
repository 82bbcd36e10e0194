# Flow bench broken by make test's job flags

The whole `.ci/run` on commit 9bf2bf3 ended SIGNOFF FAIL because bench flow gave no figure: the stock flow's make stopped with "No rule to make target .../2_1_floorplan.sdc" while another of its steps was still running. Every other row of the run was judged as before.

`make test` had just been changed to run pytest beside the sign-off with `$(MAKE) -j2`. flow/flow.py passed its whole environment to the stock flow's make, MAKEFLAGS included, so the flow's steps ran two at a time, which its Makefile does not support.

flow.environment() now drops MAKEFLAGS, MFLAGS and MAKELEVEL, with a test in tests/test_flow.py, and `make signoff` runs every configuration before it fails. The whole `.ci/run` on commit 7e5361f passed the flow's rows with the same figures as before.
