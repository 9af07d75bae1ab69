// The SG13G2 layout numbers the router keeps (docs/flow.md "Grid and rules").
#pragma once
#include "parsers/common.h"

namespace agil {
namespace rules {

constexpr int kMfgGrid = 5;       // the kit's manufacturing grid
constexpr int kPad = 290;         // via pad on both metals
constexpr int kCut = 190;         // Via1/Via2 cut (50 nm enclosure by the pad)
constexpr int kCutSpace = 220;    // V1.b, Vn.b
constexpr int kWideRun = 1000;    // M1.e/Mn.e apply above a 1 um parallel run

// spacing on metal index m (0 = Metal1) next to a shape; wide shapes are those
// wider than M1.e_w 0.3 um / Mn.e_w 0.39 um and longer than 1 um
inline bool isWide(int m, const Box& b) {
  int w = X1(b) - X0(b), h = Y1(b) - Y0(b);
  int mn = w < h ? w : h, mx = w < h ? h : w;
  return mn > (m == 0 ? 300 : 390) && mx > kWideRun;
}
inline int spacing(int m, bool wide) {
  if (m == 0) return wide ? 220 : 180;  // M1.e, M1.b
  return wide ? 240 : 210;              // Mn.e, Mn.b
}

// Electromigration limits of specification 5.7 (the kit's process
// specification, 2.15), held to spec.yaml by tests/test_em_limits.py.
// A line up to kNarrowMax wide may carry kNarrowI; a wider one kJ per m of width.
constexpr int kNarrowMax[3] = {360, 300, 300};            // nm, Metal1..Metal3
constexpr double kNarrowI[3] = {0.36e-3, 0.6e-3, 0.6e-3};  // A
constexpr double kJ[3] = {1.0e3, 2.0e3, 2.0e3};            // A per m
constexpr double kViaI = 0.4e-3;                           // A per Via1/Via2 cut
constexpr int kCutPitch = kCut + kCutSpace;                // cuts of an array
inline double lineLimit(int m, int widthNm) {
  return widthNm <= kNarrowMax[m] ? kNarrowI[m] : kJ[m] * widthNm * 1e-9;
}

}  // namespace rules
}  // namespace agil
