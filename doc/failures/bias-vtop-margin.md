# VTOP loop had 12 degrees of margin at no load

**Cause:** the nulling resistor was too small and the pass device carried too little current at zero load.

**Fix:** a six-unit nulling resistor and a 3 uA bleed give at least 48 degrees at every corner with 0 and 22 uA of load.

The bleed is now 5 uA, because the loop had only 42 deg at ff_hot with the quad idle (design failure note "VTOP loop at 42 deg with the quad idle").
