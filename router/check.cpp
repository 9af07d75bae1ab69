// Drawing the routes as boxes and centreline segments, and an independent
// check of the result (spacing between nets and between one net's routed
// cuts, every net connected) over all drawn metal, so a router slip stops
// the run instead of reaching GDS.
#include <functional>
#include <map>
#include <numeric>

#include "parsers/rules.h"
#include "router/router.h"

namespace agil {

namespace {

const Layer kMetal[3] = {Layer::Metal1, Layer::Metal2, Layer::Metal3};
const Layer kVia[2] = {Layer::Via1, Layer::Via2};

struct Run {
  int m, a, b, w;  // metal, first and last node, drawn width
};

int widthOf(const NetRoute& r, const GridInfo& g, int m, std::pair<int, int> e) {
  auto it = r.width[m].find(e);
  return it == r.width[m].end() ? 2 * g.hw[m] : it->second;
}

// maximal straight runs of unit edges of one width
std::vector<Run> runsOf(const NetRoute& r, const GridInfo& g) {
  std::vector<Run> runs;
  for (int m = 0; m < 3; ++m)
    for (int step : {1, g.NX}) {
      // a bumped edge is drawn on its own (its U), so it ends a run
      auto has = [&](int a, int w) {
        return r.edges[m].count({a, a + step}) > 0 && !r.bumped(m, {a, a + step}) &&
               widthOf(r, g, m, {a, a + step}) == w;
      };
      for (auto& e : r.edges[m]) {
        if (e.second - e.first != step || r.bumped(m, e)) continue;
        int w = widthOf(r, g, m, e);
        if (e.first - step >= 0 && has(e.first - step, w)) continue;
        // along the run's unit edges, at most a grid row or column
        int b = e.second;
        for (int k = 1; has(b, w); ++k, b += step)
          if (k == std::max(g.NX, g.NY)) fail("net " + r.net + ": a straight run longer than a grid row or column");
        runs.push_back({m, e.first, b, w});
      }
    }
  return runs;
}

}  // namespace

// A gap narrower than the spacing between two of a net's own shapes on one
// metal, across a stretch where both face each other, is a notch the kit's
// DRC flags (a via array's pad one node from a turn of the same path): the
// gap is filled. Only for the final drawing: sizing's notch pass widens runs
// first, and the result's spacing to other nets is checked (checkRoutes).
void fillNotches(std::vector<DrawnShape>& out, size_t from) {
  size_t end = out.size();
  for (size_t i = from; i < end; ++i)
    for (size_t j = i + 1; j < end; ++j) {
      const Box &a = out[i].box, &b = out[j].box;
      int m = metalIndex(out[i].layer);
      if (m < 0 || out[j].layer != out[i].layer) continue;
      int s = rules::spacing(m, rules::isWide(m, a) || rules::isWide(m, b));
      int ix0 = std::max(X0(a), X0(b)), ix1 = std::min(X1(a), X1(b));
      int iy0 = std::max(Y0(a), Y0(b)), iy1 = std::min(Y1(a), Y1(b));
      if (ix1 > ix0 && iy1 < iy0 && iy0 - iy1 < s) out.push_back({out[i].layer, mkbox(ix0, iy1, ix1, iy0), out[i].net});
      if (iy1 > iy0 && ix1 < ix0 && ix0 - ix1 < s) out.push_back({out[i].layer, mkbox(ix1, iy0, ix0, iy1), out[i].net});
    }
}

std::vector<DrawnShape> drawRoutes(const RouteResult& r) {
  std::vector<DrawnShape> out;
  for (auto& n : r.nets) {
    size_t from = out.size();
    drawNet(r, n, out, nullptr);
    fillNotches(out, from);
  }
  return out;
}

void drawNet(const RouteResult& r, const NetRoute& n, std::vector<DrawnShape>& out,
             std::vector<std::vector<std::pair<int, int>>>* runEdges) {
  const GridInfo& g = r.grid;
  {
    auto cl = r.classes.find(n.net);
    int dir = cl == r.classes.end() ? 1 : cl->second.dir;
    for (auto& run : runsOf(n, g)) {
      int k = (run.w - 2 * g.hw[run.m]) / g.g + 1;
      Box a = blockBox(g, run.m, k, dir, g.x(run.a), g.y(run.a)), b = blockBox(g, run.m, k, dir, g.x(run.b), g.y(run.b));
      out.push_back({kMetal[run.m], mkbox(X0(a), Y0(a), X1(b), Y1(b)), n.net});
      if (runEdges) {
        int step = g.y(run.a) == g.y(run.b) ? 1 : g.NX;
        runEdges->resize(out.size());
        for (int p = run.a; p < run.b; p += step) runEdges->back().push_back({p, p + step});
      }
    }
    for (int v = 0; v < 2; ++v)
      for (int p : n.vias[v]) {
        auto it = n.cuts[v].find(p);
        int cuts = it == n.cuts[v].end() ? 1 : it->second;
        // pads at the net's class size, as the router checked them; cuts for the via's own current
        NetClass c = cl != r.classes.end() && !n.thinVia(v, p) ? cl->second : NetClass();
        int x = g.x(p), y = g.y(p);
        auto [cx, cy] = arrayCentre(g, c, x, y);
        for (auto& b : arrayCuts(cx, cy, cuts, c.dir)) out.push_back({kVia[v], b, n.net});
        out.push_back({kMetal[v], padBox(g, c, x, y), n.net});
        out.push_back({kMetal[v + 1], padBox(g, c, x, y), n.net});
      }
    // a bump: its three segments at the template's width
    for (auto& b : n.bumps)
      for (auto& sg : bumpSegments(g, b)) {
        int hw = g.hw[b.m];
        out.push_back({kMetal[b.m],
                       mkbox(std::min(sg[0], sg[2]) - hw, std::min(sg[1], sg[3]) - hw, std::max(sg[0], sg[2]) + hw,
                             std::max(sg[1], sg[3]) + hw),
                       n.net});
      }
    const NetClass* c = cl == r.classes.end() ? nullptr : &cl->second;
    for (auto& s : n.stubs) {
      out.push_back({kMetal[s.layer], g.square(s.layer, s.node), n.net});
      if (s.len > 0)
        out.push_back({kMetal[s.layer], stubBox(s, stubSpan(g, c, s), stubReach(g, c, s)), n.net});
    }
  }
  if (runEdges) runEdges->resize(out.size());
}

std::vector<Segment> routeSegments(const RouteResult& r) {
  const GridInfo& g = r.grid;
  std::vector<Segment> out;
  for (auto& n : r.nets) {
    for (auto& run : runsOf(n, g))
      out.push_back({n.net, kMetal[run.m], g.x(run.a), g.y(run.a), g.x(run.b), g.y(run.b)});
    for (auto& b : n.bumps)
      for (auto& sg : bumpSegments(g, b)) out.push_back({n.net, kMetal[b.m], sg[0], sg[1], sg[2], sg[3]});
    for (auto& s : n.stubs)
      if (s.len > 0) out.push_back({n.net, kMetal[s.layer], s.x0, s.y0, s.x1, s.y1});
  }
  return out;
}

std::vector<std::string> checkRoutes(const Placed& placed, const RouteResult& r) {
  struct S {
    Layer layer;
    Box box;
    std::string net;
    int inst;          // device instance, -1 otherwise
    std::string term;  // device terminal / target label
    bool routed;
  };
  std::vector<S> all;
  for (auto& s : placed.shapes) all.push_back({s.layer, s.box, s.net, s.inst, s.term, false});
  for (auto& s : placed.rails) all.push_back({s.layer, s.box, s.net, -1, "rail " + s.net, false});
  for (auto& s : placed.pins) all.push_back({s.layer, s.box, s.net, -1, "pin " + s.net, false});
  for (auto& d : drawRoutes(r)) all.push_back({d.layer, d.box, d.net, -1, "", true});
  std::vector<std::string> problems;
  auto name = [](const S& s) {
    return std::string(layerName(s.layer)) + " " + (s.net.empty() ? "(no net)" : s.net) + " (" +
           std::to_string(X0(s.box)) + "," + std::to_string(Y0(s.box)) + ")-(" + std::to_string(X1(s.box)) + "," +
           std::to_string(Y1(s.box)) + ")";
  };
  for (size_t i = 0; i < all.size(); ++i)
    for (size_t j = i + 1; j < all.size(); ++j) {
      const S &a = all[i], &b = all[j];
      if (a.layer != b.layer || (!a.routed && !b.routed)) continue;
      // one net's metal may touch; its routed cuts keep V1.b / Vn.b from each other
      bool ownCuts = metalIndex(a.layer) < 0 && a.routed && b.routed && !(a.box == b.box);
      if (!a.net.empty() && a.net == b.net && !ownCuts) continue;
      int m = metalIndex(a.layer);
      int s = m >= 0 ? rules::spacing(m, rules::isWide(m, a.box) || rules::isWide(m, b.box)) : rules::kCutSpace;
      if (m < 0 && overlaps(a.box, b.box)) s = 0;  // a cut on a cut is caught as a short below
      if (overlaps(grown(a.box, s), b.box) || (s == 0 && overlaps(a.box, b.box)))
        problems.push_back("spacing: " + name(a) + " and " + name(b));
    }
  // connectivity: same net, same layer and touching, or a via on the metals around it
  std::vector<int> parent(all.size());
  std::iota(parent.begin(), parent.end(), 0);
  std::function<int(int)> find = [&](int a) { return parent[a] == a ? a : parent[a] = find(parent[a]); };
  auto adjacent = [](Layer via, Layer metal) {
    return (via == Layer::Via1 && (metal == Layer::Metal1 || metal == Layer::Metal2)) ||
           (via == Layer::Via2 && (metal == Layer::Metal2 || metal == Layer::Metal3));
  };
  for (size_t i = 0; i < all.size(); ++i)
    for (size_t j = i + 1; j < all.size(); ++j) {
      const S &a = all[i], &b = all[j];
      if (a.net.empty() || a.net != b.net) continue;
      bool join = false;
      if (a.inst >= 0 && a.inst == b.inst && a.term == b.term) join = true;  // inside the PCell
      int ix = std::min(X1(a.box), X1(b.box)) - std::max(X0(a.box), X0(b.box));
      int iy = std::min(Y1(a.box), Y1(b.box)) - std::max(Y0(a.box), Y0(b.box));
      bool touch = ix >= 0 && iy >= 0 && (ix > 0 || iy > 0);
      if (a.layer == b.layer && touch) join = true;
      if ((adjacent(a.layer, b.layer) || adjacent(b.layer, a.layer)) && ix > 0 && iy > 0) join = true;
      if (join) parent[find(static_cast<int>(i))] = find(static_cast<int>(j));
    }
  for (auto& n : r.nets) {
    int root = -1;
    bool split = false;
    for (size_t i = 0; i < all.size(); ++i) {
      // the net's terminals, pins and rails must all be in one piece with its routes
      if (all[i].net != n.net || (all[i].term.empty() && !all[i].routed)) continue;
      int f = find(static_cast<int>(i));
      if (root < 0) root = f;
      split |= f != root;
    }
    if (split) problems.push_back("net " + n.net + ": not connected");
  }
  // every net with two or more things to join was routed
  std::map<std::string, int> count;
  for (auto& t : r.targets) ++count[t.net];
  for (auto& [net, c] : count) {
    if (c < 2) continue;
    bool found = false;
    for (auto& n : r.nets) found |= n.net == net;
    if (!found) problems.push_back("net " + net + ": not routed");
  }
  return problems;
}

}  // namespace agil
