#include "writer/layout_writer.h"

#include <sstream>

namespace agil {

static std::string box(const Box& b) {
  return std::to_string(X0(b)) + " " + std::to_string(Y0(b)) + " " + std::to_string(X1(b)) + " " +
         std::to_string(Y1(b));
}

std::string layoutText(const Placed& placed, const RouteResult& r) {
  std::ostringstream o;
  o << "cell " << placed.cell << " " << placed.width << " " << placed.height << "\n";
  for (auto& in : placed.insts) {
    o << "inst " << in.dev->name << " " << in.dev->pcell << " " << in.x << " " << in.y << " " << (in.my ? "MY" : "R0");
    for (auto& p : in.dev->params) o << " " << p.first << "=" << p.second;
    o << "\n";
  }
  for (auto& s : placed.rails) o << "pin " << layerName(s.layer) << " " << box(s.box) << " " << s.net << "\n";
  for (auto& s : placed.pins) o << "pin " << layerName(s.layer) << " " << box(s.box) << " " << s.net << "\n";
  for (auto& s : drawRoutes(r)) o << "shape " << layerName(s.layer) << " " << box(s.box) << " " << s.net << "\n";
  for (auto& s : routeSegments(r))
    o << "route " << s.net << " " << layerName(s.layer) << " " << s.x0 << " " << s.y0 << " " << s.x1 << " " << s.y1
      << "\n";
  return o.str();
}

}  // namespace agil
