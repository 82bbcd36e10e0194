# Narrow core devices skew the bias references

Bench bias at tt gave 61.6 uA from the oscillator reference and 52.4 uA from the divider reference when the beta multiplier ran at 12.5 uA a branch, against 50 uA for both.

The core nfet diode had been cut to w=1 to save current. At that width its threshold differs from the w=4 devices that mirror it by four, so the oscillator reference's sink ran 23% high.

The core went back to 25 uA a branch with a w=2 diode, at the same current density and near the same width as the w=4 references. Bench bias at tt now gives 49.4 uA and 50.1 uA.
