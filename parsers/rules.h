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

}  // namespace rules
}  // namespace agil
