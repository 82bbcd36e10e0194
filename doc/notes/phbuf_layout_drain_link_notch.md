# Phase buffer drain link too close to the zb track via

The first drawing of the two-finger nfets in the slicers and second stages joined each nfet drain to the pfet drains on a metal1 link from 7.8 to 8.1 um. Magic's full DRC found six met1.2 errors (metal1 spacing under 0.14 um) in the b half's second stage, where the via1 onto the zb track (7.35 to 7.65 um) sits on the same drain column.

The via's metal1 pad is wider than the column and reaches 7.69 um, so it left a notch of 0.11 um under the link.

The link moved up to 7.85 to 8.15 um, which leaves 0.16 um, and the leaf's DRC now passes.
