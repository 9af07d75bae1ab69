// Grid router: Metal1-3 on the template grid, held in a Boost Graph and
// searched with boost::astar_search one connection at a time; differential
// pairs are routed as mirror images about the cell's vertical axis.
#pragma once
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "parsers/common.h"
#include "parsers/place.h"
#include "parsers/tmpl.h"
#include "placer/placer.h"

namespace agil {

struct GridInfo {
  int g = 500, NX = 0, NY = 0, W = 0, H = 0;
  int hw[3] = {100, 100, 100};  // half wire width per metal
  int x(int p) const { return (p % NX) * g; }
  int y(int p) const { return (p / NX) * g; }
  int node(int ix, int iy) const { return iy * NX + ix; }
  // routable nodes keep off the cell's edges, so abutting cells stay apart
  bool valid(int p) const {
    int ix = p % NX, iy = p / NX;
    return ix >= 1 && ix <= NX - 2 && iy >= 1 && iy <= NY - 2;
  }
  int mirror(int p) const { return (p / NX) * NX + (NX - 1 - p % NX); }
  Box square(int m, int p) const { return mkbox(x(p) - hw[m], y(p) - hw[m], x(p) + hw[m], y(p) + hw[m]); }
};

// straight connection from a grid node to a terminal shape (or rail, pin)
struct Stub {
  int layer;   // metal index
  int node;
  int target;  // index into the router's targets
  int len;     // centreline length
  Box box;     // drawn box; empty (len 0) when the node sits on the shape
  int x0, y0, x1, y1;
};

struct NetRoute {
  std::string net;
  std::set<std::pair<int, int>> edges[3];  // unit grid edges per metal, (a, b) with a < b
  std::set<int> vias[2];                    // Via1 (Metal1-2), Via2 (Metal2-3) at a node
  std::vector<Stub> stubs;
  long long length(int g) const;
};

struct Target {
  std::string label;  // "Q1.B", "pin D_P", "rail GND"
  std::string net;
  std::vector<std::pair<int, Box>> shapes;  // metal index (-1: not Metal1-3) and box
};

struct DrawnShape {
  Layer layer;
  Box box;
  std::string net;
};
struct Segment {
  std::string net;
  Layer layer;
  int x0, y0, x1, y1;
};

struct RouteResult {
  GridInfo grid;
  std::vector<Target> targets;
  std::vector<NetRoute> nets;
  std::vector<std::string> notes;  // what did not go as planned (printed on stderr)
  int tries = 0;                   // routing passes it took (see routeCell)
};

RouteResult routeCell(const Placed& placed, const Place& place, const Template& t);

// wires (runs of unit edges, extended by half a width), via cuts and pads, stubs
std::vector<DrawnShape> drawRoutes(const RouteResult& r);
// centreline segments: merged runs and stubs (vias are length 0 and not listed)
std::vector<Segment> routeSegments(const RouteResult& r);
// spacing between nets and connectivity of every net over all drawn metal;
// returns the problems found (empty = clean)
std::vector<std::string> checkRoutes(const Placed& placed, const RouteResult& r);

}  // namespace agil
