# Logic flow took nine minutes in pin access

The first whole run of the flow took 9 min 8 s of wall time and 818 CPU seconds on two threads for about 1,400 instances. Pin access alone took 121 s in global routing and 132 s (253 CPU seconds) again at the start of detailed routing, for 165 unique instance patterns.

The stock detailed-routing step computes pin access again although global routing has already stored it in the database.

config.mk gives the router its own arguments with -no_pin_access, so the access points of global routing are reused. Detailed routing then converged to zero violations in four iterations. The whole flow with its timing took 346 s of wall time and 497 CPU seconds in `signoff sim` of bench flow (build/flow/signoff), of which pin access was 79 s and detailed routing 150 s.
