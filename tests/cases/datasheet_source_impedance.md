# VIN source impedance

The runs sweep the source resistance and capacitance at each corner.

## Region

On the grid above the trimmed offset holds at every corner:

- with no capacitor: any source resistance up to 1 kOhm
- with 100 pF: any source resistance up to 10 kOhm

## Failed runs

| Corner | rsource | csource | Fault |
