# Hold repair from the setup uncertainty

The first SDC set one clock uncertainty of 0.25 ns, which OpenSTA applies to hold as well as to setup. After clock tree synthesis the flow found 96 endpoints with hold violations, mostly register-to-register moves such as delayed3 <= integrator3, and inserted 111 hold buffers (10% more cell area).

The SDC now sets 0.25 ns for setup and 0.05 ns for hold. The flow then finds 8 endpoints and inserts 2 buffers, one on each input, and the routed block keeps 0.130 ns of hold slack at the fast corner.
