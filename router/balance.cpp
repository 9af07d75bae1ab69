// Length balancing (specification 5.4): where mirrored routing leaves a
// pair's legs unequal (terminals that are not mirror images, or a mirror
// image moved off a collision), the shorter leg gets U bumps: a unit edge of
// it drawn out and back across, 250..500 nm deep, adding twice the depth.
// The full 500 nm U is checked against everything routed (as the grid's
// nodes are), so a shallower one fits too; bumps sit on thin edges only
// (drawn at the template's width) and never share a node.
#include <algorithm>
#include <cstdlib>

#include "router/router_impl.h"
#include "writer/match.h"

namespace agil {

bool NetRoute::bumped(int m, std::pair<int, int> e) const {
  for (auto& b : bumps)
    if (b.m == m && b.e == e) return true;
  return false;
}

std::vector<int> bumpDepths(long long add) {
  const int kMin = 250, kMax = 500, kStep = 5;  // kMin: the bar keeps clear of the run it leaves
  long long half = (add + kStep) / (2 * kStep) * kStep;  // add / 2 to the nearest 5 nm
  if (half < kMin) return {};
  long long k = (half + kMax - 1) / kMax;
  std::vector<int> d(k, static_cast<int>(half / k / kStep * kStep));
  for (long long r = half - d[0] * k; r > 0; r -= kStep) d[r / kStep - 1] += kStep;
  for (int x : d)
    if (x < kMin || x > kMax) fail("bump depths for " + std::to_string(add) + " nm out of range");
  return d;
}

std::vector<std::array<int, 4>> bumpSegments(const GridInfo& g, const Bump& b) {
  int xa = g.x(b.e.first), ya = g.y(b.e.first), xb = g.x(b.e.second), yb = g.y(b.e.second);
  int dx = ya == yb ? 0 : b.side * b.depth, dy = ya == yb ? b.side * b.depth : 0;
  return {{xa, ya, xa + dx, ya + dy}, {xa + dx, ya + dy, xb + dx, yb + dy}, {xb + dx, yb + dy, xb, yb}};
}

bool Router::addBumps(NetRoute& n, long long add) {
  const GridInfo& g = res.grid;
  std::vector<int> depths = bumpDepths(add);
  if (depths.empty()) return false;
  int id = netId(n.net);
  bool sized = res.classes.count(n.net) > 0;
  // (metal, node) the net already uses: no bump may touch them
  std::set<std::pair<int, int>> used, pads;  // pads: a via's or stub's node, where no bump starts
  for (int m = 0; m < 3; ++m)
    for (auto& e : n.edges[m]) used.insert({m, e.first}), used.insert({m, e.second});
  for (int v = 0; v < 2; ++v)
    for (int p : n.vias[v]) pads.insert({v, p}), pads.insert({v + 1, p});
  for (auto& s : n.stubs) pads.insert({s.layer, s.node});
  used.insert(pads.begin(), pads.end());
  std::set<std::pair<int, int>> ends;  // nodes a bump starts from
  std::vector<Bump> plan;
  thinNow_ = true;
  // each unit edge and side once: bounded by the leg's edges
  for (int m = 0; m < 3 && plan.size() < depths.size(); ++m)
    for (auto& e : n.edges[m]) {
      if (plan.size() == depths.size()) break;
      auto w = n.width[m].find(e);
      if ((sized && !n.thinEdge(m, e)) || (w != n.width[m].end() && w->second != 2 * g.hw[m])) continue;
      if (ends.count({m, e.first}) || ends.count({m, e.second}) || pads.count({m, e.first}) ||
          pads.count({m, e.second}))
        continue;
      int perp = e.second - e.first == 1 ? g.NX : 1;
      for (int side : {1, -1}) {
        int a = e.first + side * perp, b = e.second + side * perp;
        if (a < 0 || b >= g.NX * g.NY || !g.valid(a) || !g.valid(b)) continue;
        if (used.count({m, a}) || used.count({m, b})) continue;
        if (!wireLegal(id, m, a, -1) || !wireLegal(id, m, b, -1)) continue;
        plan.push_back({m, e, side, depths[plan.size()]});
        used.insert({m, a}), used.insert({m, b});
        ends.insert({m, e.first}), ends.insert({m, e.second});
        break;
      }
    }
  if (plan.size() < depths.size()) {
    thinNow_ = false;
    return false;
  }
  // later bumps keep clear of the full 500 nm U
  for (auto& b : plan) {
    int perp = b.e.second - b.e.first == 1 ? g.NX : 1;
    int a2 = b.e.first + b.side * perp, b2 = b.e.second + b.side * perp;
    auto hull = [&](int p, int q) {
      Box s = squareOf(id, b.m, p), t = squareOf(id, b.m, q);
      return mkbox(std::min(X0(s), X0(t)), std::min(Y0(s), Y0(t)), std::max(X1(s), X1(t)), std::max(Y1(s), Y1(t)));
    };
    addObs(b.m, hull(b.e.first, a2), id, -1);
    addObs(b.m, hull(a2, b2), id, -1);
    addObs(b.m, hull(b2, b.e.second), id, -1);
    n.bumps.push_back(b);
  }
  thinNow_ = false;
  return true;
}

// The stub length of a leg that the drawn match check does not count as
// wire: where the node's own metal (its square, or a via pad there) reaches
// the terminal, checks/match.py crosses that stretch as device metal.
long long Router::hiddenStubs(const NetRoute& n) const {
  const GridInfo& g = res.grid;
  long long h = 0;
  int id = -1;
  auto it = netIds_.find(n.net);
  if (it != netIds_.end()) id = it->second;
  for (auto& s : n.stubs) {
    if (s.len == 0) continue;
    bool via = (s.layer < 2 && n.vias[s.layer].count(s.node)) || (s.layer > 0 && n.vias[s.layer - 1].count(s.node));
    Box b = via && id >= 0 ? padBox(g, classOf(id), g.x(s.node), g.y(s.node)) : g.square(s.layer, s.node);
    if (touches(b, s.term)) h += s.len;
  }
  return h;
}

void Router::balancePairs() {
  const GridInfo& g = res.grid;
  for (auto& pr : place_.pairs) {
    NetRoute *a = nullptr, *b = nullptr;
    for (auto& n : res.nets) {
      if (n.net == pr.p) a = &n;
      if (n.net == pr.n) b = &n;
    }
    if (!a || !b) continue;
    long long la = a->length(g.g), lb = b->length(g.g);
    if (std::llabs(la - lb) <= matchTolerance(la, lb)) continue;
    NetRoute& shorter = la < lb ? *a : *b;
    NetRoute& longer = la < lb ? *b : *a;
    // half the legs' difference in hidden stubs is left over, so that this
    // check (match.txt) and the drawn one (checks/match.py) see the same mismatch
    long long need = std::llabs(la - lb) + (hiddenStubs(shorter) - hiddenStubs(longer)) / 2;
    // a bump adds at least 500 nm: a smaller need lengthens both legs
    bool ok = !bumpDepths(need).empty() ? addBumps(shorter, need)
                                        : addBumps(longer, 500) && addBumps(shorter, need + 500);
    if (!ok)
      res.notes.push_back("pair " + pr.p + " " + pr.n + ": no room for the meander that would balance its legs (" +
                          std::to_string(la) + " / " + std::to_string(lb) + " nm)");
  }
}

}  // namespace agil
