// Grid router: Metal1-3 on the template grid, held in a Boost Graph and
// searched with boost::astar_search one connection at a time; differential
// pairs are routed as mirror images about the cell's vertical axis.
#pragma once
#include <array>
#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "parsers/common.h"
#include "parsers/currents.h"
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
  Box box;     // thin box (the template's width); empty (len 0) when the node sits on the shape
  int x0, y0, x1, y1;
  Box term{};     // the target shape it lands on
  // a sized net's stub onto a device terminal spans the terminal's shape, so
  // the terminal's current enters metal as wide as the stub or the shape
  bool cover = false;
  bool thin = false;  // routed for a small current: checked and drawn at the template's width
};

// A unit edge drawn as a U (length balancing, 5.4): from its two nodes
// `depth` nm across (side +1: up or right, -1: down or left) and along;
// adds 2 x depth to the leg. Only on edges drawn at the template's width.
struct Bump {
  int m;
  std::pair<int, int> e;
  int side, depth;
};

struct NetRoute {
  std::string net;
  std::set<std::pair<int, int>> edges[3];  // unit grid edges per metal, (a, b) with a < b
  std::set<int> vias[2];                    // Via1 (Metal1-2), Via2 (Metal2-3) at a node
  std::vector<Stub> stubs;
  // set by sizeRoutes from the currents; absent: the template's width, one cut
  std::map<std::pair<int, int>, int> width[3];  // drawn width of a unit edge
  std::map<int, int> cuts[2];                   // cuts of the via array at a node
  // (metal, node) routed for a small current (a base or a pin): checked at the
  // template's sizes, so nothing wide may start there
  std::set<std::pair<int, int>> thin;
  bool thinEdge(int m, std::pair<int, int> e) const { return thin.count({m, e.first}) || thin.count({m, e.second}); }
  bool thinVia(int v, int p) const { return thin.count({v, p}) || thin.count({v + 1, p}); }
  std::vector<Bump> bumps;  // meanders added by balancePairs
  bool bumped(int m, std::pair<int, int> e) const;
  long long length(int g) const;
};

// A net's widest wire and largest via array, from its largest current: the
// router keeps the whole net clear at these sizes; sizeRoutes then draws each
// segment and via for its own current.
struct NetClass {
  int tracks[3] = {1, 1, 1};    // its widest wire per metal, in grid tracks
  int dir = 1;                  // a wire of an even track count lies one track right of its grid line (-1: left)
  int cuts = 1;                 // cuts of its largest via array
  bool noPlanar[3] = {false, false, false};  // no wire runs on this metal (stubs and via pads only)
  double current = 0;           // the net's largest current (A), margin not applied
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
  std::map<std::string, NetClass> classes;  // nets sized from currents (absent: thin)
  std::map<std::string, std::pair<int, int>> floors;  // the placement's wide lines: (tracks, cuts)
  std::vector<Target> targets;
  std::vector<NetRoute> nets;
  std::vector<std::string> notes;  // what did not go as planned (printed on stderr)
  int tries = 0;                   // routing passes it took (see routeCell)
};

// cur: the terminal currents the wires and vias are sized for (nullptr: every
// wire the template's width, every via one cut)
RouteResult routeCell(const Placed& placed, const Place& place, const Template& t,
                      const Currents* cur = nullptr);

// length balancing (router/balance.cpp): the depths of the U bumps that add
// `add` nm to a leg: as few as add needs, each 250..500 nm on the 5 nm grid,
// their sum 2 x depth within 5 nm of add; empty when add < 495
std::vector<int> bumpDepths(long long add);
// the three centreline segments of a bump (x0 y0 x1 y1 each)
std::vector<std::array<int, 4>> bumpSegments(const GridInfo& g, const Bump& b);

// sizing (router/sizing.cpp)
int wireWidth(const Template& t, int m, int tracks);         // a wire `tracks` grid tracks wide
int tracksFor(const Template& t, int m, double amps);        // fewest tracks that carry amps
int cutsFor(double amps);                                    // fewest Via1/Via2 cuts that carry amps
int arrayHalf(int cuts);                                     // half extent of the cuts of a square array
// The metal of a wire `tracks` tracks wide about its grid line, as offsets
// (lo, hi): an odd count centred, an even count one track further right or
// up (dir -1: left), so a wire of k tracks takes k tracks, not k + 1.
std::pair<int, int> wireSpan(const GridInfo& g, int m, int tracks, int dir);
Box blockBox(const GridInfo& g, int m, int tracks, int dir, int x, int y);
Box padBox(const GridInfo& g, const NetClass& c, int x, int y);   // a net's via pad (both metals)
std::pair<int, int> arrayCentre(const GridInfo& g, const NetClass& c, int x, int y);
bool thinCurrent(const Template& t, double amps);             // one track and one cut carry amps
bool isPort(const Target& t);                                // a rail or a pin, not a device terminal
double targetCurrent(const Target& tg, const Currents& c);  // its largest current over the states
std::map<std::string, NetClass> netClasses(const std::vector<Target>& targets, const Currents& c,
                                           const Template& t);
// each segment's, via's and stub's size from the current it carries on the routed tree
void sizeRoutes(RouteResult& r, const Place& place, const Currents& c, const Template& t);
// sizeRoutes' last step, repeated until nothing changes: each pair's legs take
// the larger size of the two at each mirrored place, and a run that would
// leave a notch goes back to its class width. Pass maxPasses + 1 stops the run.
void settleSizes(RouteResult& r, const Place& place, long maxPasses);
// the passes settleSizes can need: 2 + 2 x the unit edges of the sized nets.
// Sizes only grow. The first pass makes the legs alike; after it, a size
// changes only to a class width (a run widened for a notch, or the mirror
// image of one taking its width): a unit edge at most twice (its own net's
// class width, its mirror's), a cut count never. Every pass that goes on has
// changed a size, so: the first pass, at most one for each of those changes,
// and the pass that finds nothing.
long settlePasses(const RouteResult& r);
// via cut boxes of an array of n cuts centred on (x, y), filled from the left (dir -1: right)
std::vector<Box> arrayCuts(int x, int y, int n, int dir = 1);
// a stub's box, across its node from lo to hi: from the terminal's edge (a
// covering stub: its far edge, and across at least the shape's extent) to
// its node and hw0 past it
Box stubBox(const Stub& s, std::pair<int, int> across, int hw0);
// the across offsets of a net's stub on metal m (thin: the template's width)
std::pair<int, int> stubSpan(const GridInfo& g, const NetClass* c, const Stub& s);
// how far a stub runs past its node, away from its terminal: the template's
// half width; a covering stub as far as the node's via pad reaches from the
// node either way, and at least so far that stub and terminal together are
// as thick as the net's widest wire on that metal: the current from the
// bar, running along the stub to the pad, has that wire's cross-section
int stubReach(const GridInfo& g, const NetClass* c, const Stub& s);

// wires (runs of unit edges, extended by half a width), via cuts and pads, stubs
std::vector<DrawnShape> drawRoutes(const RouteResult& r);
// one net's shapes appended to out; runEdges (if given): per shape, the unit edges of its run
void drawNet(const RouteResult& r, const NetRoute& n, std::vector<DrawnShape>& out,
             std::vector<std::vector<std::pair<int, int>>>* runEdges);
// centreline segments: merged runs and stubs (vias are length 0 and not listed)
std::vector<Segment> routeSegments(const RouteResult& r);
// spacing between nets and connectivity of every net over all drawn metal;
// returns the problems found (empty = clean)
std::vector<std::string> checkRoutes(const Placed& placed, const RouteResult& r);

}  // namespace agil
