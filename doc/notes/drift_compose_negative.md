# Drift deck swept the wrong temperatures

Bench drift at tt: the table showed a temperature of -93 C, supplies paired with the wrong temperatures, and five
conditions run out of nine.

In ngspice, `compose temps values 27 -40 -40 -40 ...` reads the first four numbers as one expression,
27 - 40 - 40 - 40, because a minus sign after a space is taken as subtraction. The vector came out with six values in place of nine.

Each negative value is now in parentheses, `(-40)`. Bench drift at tt prints all nine conditions with the
temperatures given, and ngspice reports each analysis at the temperature set.
