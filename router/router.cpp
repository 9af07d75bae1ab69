#include <algorithm>
#include <boost/graph/astar_search.hpp>
#include <boost/graph/filtered_graph.hpp>
#include <boost/property_map/function_property_map.hpp>
#include <limits>
#include <memory>

#include "parsers/rules.h"
#include "router/router_impl.h"
#include "writer/match.h"

namespace agil {

namespace {

const int kLayerOf[5] = {0, 1, 2, 1, 1};  // vertex group -> metal: M1, M2, M3, M2 after Via1 up, M2 after Via2 down
const bool kHorizontal[3] = {false, true, false};  // preferred directions: M1 vertical, M2 horizontal, M3 vertical

int floorDiv(int a, int b) { return a >= 0 ? a / b : -((-a + b - 1) / b); }

// shapes of one net join when they overlap or share an edge
bool connects(const Box& a, const Box& b) {
  int ix = std::min(X1(a), X1(b)) - std::max(X0(a), X0(b));
  int iy = std::min(Y1(a), Y1(b)) - std::max(Y0(a), Y0(b));
  return ix >= 0 && iy >= 0 && (ix > 0 || iy > 0);
}

}  // namespace

long long NetRoute::length(int g) const {
  long long len = 0;
  for (int m = 0; m < 3; ++m) len += static_cast<long long>(edges[m].size()) * g;
  for (auto& s : stubs) len += s.len;
  for (auto& b : bumps) len += 2LL * b.depth;
  return len;
}

Router::Router(const Placed& placed, const Place& place, const Template& t, const Currents* cur)
    : placed_(placed), place_(place), tmpl_(t) {
  GridInfo& g = res.grid;
  g.g = static_cast<int>(t.grid);
  g.W = placed.width;
  g.H = placed.height;
  g.NX = g.W / g.g + 1;
  g.NY = g.H / g.g + 1;
  for (int m = 0; m < 3; ++m) g.hw[m] = static_cast<int>(t.wire_width[m] / 2);
  NP_ = g.NX * g.NY;
  penalty_ = 2L * g.g;
  for (int m = 0; m < 3; ++m) {
    wireHits_[m].resize(NP_);
    padHits_[m].resize(NP_);
  }
  for (auto& c : cutHits_) c.resize(NP_);

  std::map<std::string, int> byLabel;
  for (auto& term : placed.terms) {
    byLabel[term.label()] = static_cast<int>(res.targets.size());
    Target tg{term.label(), term.net, {}};
    for (auto& [l, b] : term.shapes) tg.shapes.push_back({metalIndex(l), b});
    res.targets.push_back(tg);
  }
  for (auto& r : placed.rails) {
    byLabel["rail " + r.net] = static_cast<int>(res.targets.size());
    res.targets.push_back({"rail " + r.net, r.net, {{metalIndex(r.layer), r.box}}});
  }
  // sizes from the currents, and how far an obstacle can reach a node's metal
  if (cur) res.classes = netClasses(res.targets, *cur, t);
  // the placement's wide nets: Metal2/Metal3 and vias at least their floor
  if (cur)
    for (auto& w : place.wides) {
      NetClass& c = res.classes[w.net];
      for (int m : {1, 2}) c.tracks[m] = std::max(c.tracks[m], w.tracks);
      c.cuts = std::max(c.cuts, w.cuts);
      res.floors[w.net] = {w.tracks, w.cuts};
    }
  // a pair's legs share one class, N's wires mirrored: its even-track wires lie left
  for (auto& pr : place.pairs) {
    auto a = res.classes.find(pr.p), b = res.classes.find(pr.n);
    if (a == res.classes.end() && b == res.classes.end()) continue;
    NetClass c = a != res.classes.end() ? a->second : b->second;
    if (a != res.classes.end() && b != res.classes.end()) {
      for (int m = 0; m < 3; ++m) {
        c.tracks[m] = std::max(a->second.tracks[m], b->second.tracks[m]);
        c.noPlanar[m] = a->second.noPlanar[m] || b->second.noPlanar[m];
      }
      c.cuts = std::max(a->second.cuts, b->second.cuts);
      c.current = std::max(a->second.current, b->second.current);
    }
    c.dir = 1;
    res.classes[pr.p] = c;
    c.dir = -1;
    res.classes[pr.n] = c;
  }
  tcur_.assign(res.targets.size(), 0);
  if (cur)
    for (size_t i = 0; i < res.targets.size(); ++i)
      if (targetsOf(res.targets[i].net).size() >= 2) tcur_[i] = targetCurrent(res.targets[i], *cur);
  for (auto& [net, nc] : res.classes) cls_[netId(net)] = nc;
  // the farthest a net's metal reaches from its node
  auto reach = [](const Box& b, int x, int y) {
    return std::max({x - X0(b), X1(b) - x, y - Y0(b), Y1(b) - y});
  };
  int maxPad = rules::kPad / 2, maxArray = rules::kCut / 2, maxWire[3] = {g.hw[0], g.hw[1], g.hw[2]};
  for (auto& [id, nc] : cls_) {
    maxPad = std::max(maxPad, reach(padBox(g, nc, 0, 0), 0, 0));
    auto [cx, cy] = arrayCentre(g, nc, 0, 0);
    maxArray = std::max(maxArray, arrayHalf(nc.cuts) + std::max(std::abs(cx), std::abs(cy)));
    for (int m = 0; m < 3; ++m) maxWire[m] = std::max(maxWire[m], reach(squareOf(id, m, g.node(0, 0)), 0, 0));
  }
  for (int m = 0; m < 3; ++m) {
    reachWire_[m] = rules::spacing(m, true) + std::max(maxWire[m], maxPad);
    reachPad_[m] = rules::spacing(m, true) + maxPad;
  }
  reachCut_ = rules::kCutSpace + maxArray;
  auto layerIdx = [](Layer l) {
    if (l == Layer::Via1) return 3;
    if (l == Layer::Via2) return 4;
    return metalIndex(l);
  };
  for (auto& s : placed.shapes) {
    int li = layerIdx(s.layer);
    if (li < 0) continue;  // Metal4/5 and upper vias: the router does not go there
    addObs(li, s.box, s.net.empty() ? -1 : netId(s.net), s.term.empty() ? -1 : byLabel.at(s.term));
  }
  for (auto& r : placed.rails) addObs(layerIdx(r.layer), r.box, netId(r.net), byLabel.at("rail " + r.net));
  for (auto& p : placed.pins) addObs(layerIdx(p.layer), p.box, netId(p.net), byLabel.at("pin " + p.net));
  for (auto& k : placed.keepouts) addObs(layerIdx(k.layer), k.box, -1, -1);   // no net may use them

  // the ways onto each target: nodes on it, or within half a pitch with a straight stub
  access_.resize(res.targets.size());
  for (size_t ti = 0; ti < res.targets.size(); ++ti) {
    for (auto& [m, b] : res.targets[ti].shapes) {
    if (m < 0) continue;
    int hw = g.hw[m], half = g.g / 2;
    for (int iy = std::max(0, floorDiv(Y0(b) - half, g.g)); iy <= std::min(g.NY - 1, floorDiv(Y1(b) + half, g.g)); ++iy)
      for (int ix = std::max(0, floorDiv(X0(b) - half, g.g)); ix <= std::min(g.NX - 1, floorDiv(X1(b) + half, g.g));
           ++ix) {
        int p = g.node(ix, iy);
        if (!g.valid(p)) continue;
        int x = g.x(p), y = g.y(p);
        bool inX = x >= X0(b) && x <= X1(b), inY = y >= Y0(b) && y <= Y1(b);
        if (inX && inY) {
          access_[ti].push_back({m, p, 0, mkbox(x, y, x + 1, y + 1), x, y, b});
        } else if (inX && x >= X0(b) + hw && x <= X1(b) - hw) {
          int e = y < Y0(b) ? Y0(b) : Y1(b);
          if (std::abs(e - y) <= half)
            access_[ti].push_back({m, p, std::abs(e - y), mkbox(x - hw, std::min(y, e), x + hw, std::max(y, e)), x, e, b});
        } else if (inY && y >= Y0(b) + hw && y <= Y1(b) - hw) {
          int e = x < X0(b) ? X0(b) : X1(b);
          if (std::abs(e - x) <= half)
            access_[ti].push_back({m, p, std::abs(e - x), mkbox(std::min(x, e), y - hw, std::max(x, e), y + hw), e, y, b});
        }
      }
    }
  }
  buildGraph();
}

int Router::netId(const std::string& n) {
  auto it = netIds_.find(n);
  if (it != netIds_.end()) return it->second;
  int id = static_cast<int>(netIds_.size());
  netIds_[n] = id;
  return id;
}

std::string Router::netName(int id) const {
  for (auto& [n, i] : netIds_)
    if (i == id) return n;
  return "";
}

std::vector<int> Router::targetsOf(const std::string& net) const {
  std::vector<int> out;
  for (size_t i = 0; i < res.targets.size(); ++i)
    if (res.targets[i].net == net) out.push_back(static_cast<int>(i));
  return out;
}

void Router::addObs(int layer, const Box& b, int net, int owner) {
  const GridInfo& g = res.grid;
  int id = static_cast<int>(obs_.size());
  bool wide = layer < 3 && rules::isWide(layer, b);
  obs_.push_back({layer, b, net, owner, wide});
  // nodes whose square (or pad, or cut) grown by the spacing overlaps the box
  auto mark = [&](std::vector<std::vector<int>>& hits, int d) {
    int ix0 = std::max(0, floorDiv(X0(b) - d, g.g) + 1), ix1 = std::min(g.NX - 1, -floorDiv(-(X1(b) + d), g.g) - 1);
    int iy0 = std::max(0, floorDiv(Y0(b) - d, g.g) + 1), iy1 = std::min(g.NY - 1, -floorDiv(-(Y1(b) + d), g.g) - 1);
    for (int iy = iy0; iy <= iy1; ++iy)
      for (int ix = ix0; ix <= ix1; ++ix) hits[g.node(ix, iy)].push_back(id);
  };
  if (layer < 3) {
    mark(wireHits_[layer], reachWire_[layer]);
    mark(padHits_[layer], reachPad_[layer]);
  } else {
    mark(cutHits_[layer - 3], reachCut_);
  }
}

const NetClass& Router::classOf(int net) const {
  auto it = cls_.find(net);
  return it == cls_.end() || thinNow_ ? thin_ : it->second;
}

bool Router::thinTarget(int t) const { return thinCurrent(tmpl_, tcur_[t]); }

bool Router::covers(int net, int target) const {
  return cls_.count(net) && !thinNow_ && !isPort(res.targets[target]);
}

Box Router::squareOf(int net, int m, int p) const {
  const GridInfo& g = res.grid;
  const NetClass& c = classOf(net);
  if (c.noPlanar[m]) return padBox(g, c, g.x(p), g.y(p));
  return blockBox(g, m, c.tracks[m], c.dir, g.x(p), g.y(p));
}

// box a (on metal m) within the spacing of obstacle o
bool Router::near(const Box& a, int m, bool wideA, const Obs& o) const {
  return overlaps(grown(a, rules::spacing(m, wideA || o.wide)), o.box);
}

static Stub makeStub(const GridInfo& g, const Access& a, int target) {
  Stub s{a.layer, a.node, target, a.len, a.box, g.x(a.node), g.y(a.node), a.x1, a.y1};
  s.term = a.term;
  return s;
}

static bool wideBox(int m, const Box& b) {
  int w = std::min(X1(b) - X0(b), Y1(b) - Y0(b));
  return w > (m == 0 ? 300 : 390);  // M1.e_w, Mn.e_w: a wide wire of a sized net is wide
}

bool Router::wireLegal(int net, int m, int p, int exceptOwner) const {
  if (!res.grid.valid(p)) return false;
  Box sq = squareOf(net, m, p);
  bool wide = wideBox(m, sq);
  for (int id : wireHits_[m][p]) {
    const Obs& o = obs_[id];
    if (!near(sq, m, wide, o)) continue;
    if (o.net != net) return false;
    if (connects(sq, o.box)) continue;
    // a same-net shape near but apart would leave a notch, unless it is the
    // terminal this node reaches through its stub
    if (exceptOwner >= 0 && o.owner == exceptOwner) continue;
    return false;
  }
  return true;
}

bool Router::padLegal(int net, int m, int p, int exceptOwner) const {
  const GridInfo& g = res.grid;
  Box pad = padBox(g, classOf(net), g.x(p), g.y(p));
  bool wide = wideBox(m, pad);
  for (int id : padHits_[m][p]) {
    const Obs& o = obs_[id];
    if (!near(pad, m, wide, o)) continue;
    if (o.net == net && exceptOwner >= 0 && o.owner == exceptOwner) continue;
    if (o.net != net || !connects(pad, o.box)) return false;
  }
  return true;
}

bool Router::viaLegal(int net, int v, int p, const NetRoute& tree, int exceptOwner) const {
  if (!res.grid.valid(p)) return false;
  const GridInfo& g = res.grid;
  const NetClass& c = classOf(net);
  auto [cx, cy] = arrayCentre(g, c, g.x(p), g.y(p));
  int a = arrayHalf(c.cuts);
  Box cuts = mkbox(cx - a, cy - a, cx + a, cy + a);
  for (int id : cutHits_[v][p])
    if (overlaps(grown(cuts, rules::kCutSpace), obs_[id].box)) return false;
  if (tree.vias[1 - v].count(p)) return false;  // no stacked Via1+Via2 (Metal2 min area)
  return padLegal(net, v, p, exceptOwner) && padLegal(net, v + 1, p, exceptOwner);
}

// another net's shape may not come near the stub; the net's own shape near it
// must join it (no notch), unless it is the target's own
bool Router::stubLegal(int net, int target, const Access& a) const {
  if (a.len == 0) return true;
  const GridInfo& g = res.grid;
  Stub s{a.layer, a.node, target, a.len, a.box, g.x(a.node), g.y(a.node), a.x1, a.y1};
  s.term = a.term;
  s.cover = covers(net, target);
  s.thin = thinNow_ || !cls_.count(net);
  Box b = stubBox(s, stubSpan(g, &classOf(net), s), stubReach(g, &classOf(net), s));
  bool wide = wideBox(a.layer, b);
  for (const Obs& o : obs_) {
    if (o.layer != a.layer || !near(b, a.layer, wide, o)) continue;
    if (o.net != net) return false;
    if (connects(b, o.box) || o.owner == target) continue;
    return false;
  }
  return true;
}

// the stub the path's end (m, p) gets onto one of targets, as addPath picks it
std::pair<int, int> Router::pathNotch(int net, const Path& path, std::pair<int, int> end,
                                      const std::vector<int>& targets) const {
  const GridInfo& g = res.grid;
  auto [m, p] = end;
  const Access* best = nullptr;
  int bestT = -1;
  for (int t : targets)
    for (auto& a : access_[t])
      if (a.layer == m && a.node == p && (!best || a.len < best->len) && accessLegal(net, t, a)) {
        best = &a;
        bestT = t;
      }
  if (!best || best->len == 0) return {-1, -1};
  Stub s = makeStub(g, *best, bestT);
  s.cover = covers(net, bestT);
  s.thin = thinNow_ || !cls_.count(net);
  Box b = stubBox(s, stubSpan(g, &classOf(net), s), stubReach(g, &classOf(net), s));
  Obs stub{m, b, net, -1, wideBox(m, b)};
  size_t at = path.back() == end ? path.size() - 1 : 0;
  for (size_t i = 0; i < path.size(); ++i) {
    auto [m2, p2] = path[i];
    if (p2 == p) continue;
    std::vector<Box> metal;
    if (m2 == m) metal.push_back(squareOf(net, m2, p2));
    // a via here puts its pad on both its metals
    bool pad = false;
    for (size_t k : {i - 1, i + 1})
      if (k < path.size() && path[k].first != m2 && (m == m2 || m == path[k].first)) pad = true;
    if (pad) metal.push_back(padBox(g, classOf(net), g.x(p2), g.y(p2)));
    // joined to the stub through its own metal while the path between them
    // leaves the layer: two ways between the same metal, a loop
    bool stays = true;
    for (size_t k = std::min(i, at); k <= std::max(i, at); ++k) stays &= path[k].first == m;
    for (auto& sq : metal) {
      if (near(sq, m, wideBox(m, sq), stub) && !connects(sq, b)) return {m2, p2};
      if (connects(sq, b) && !stays) return {m2, p2};
    }
  }
  return {-1, -1};
}

bool Router::viasClash(int net, int p, int r) const {
  const GridInfo& g = res.grid;
  const NetClass& c = classOf(net);
  auto [ax, ay] = arrayCentre(g, c, g.x(p), g.y(p));
  auto [bx, by] = arrayCentre(g, c, g.x(r), g.y(r));
  int a = arrayHalf(c.cuts);
  return p != r && overlaps(grown(mkbox(ax - a, ay - a, ax + a, ay + a), rules::kCutSpace), mkbox(bx - a, by - a, bx + a, by + a));
}

bool Router::accessLegal(int net, int target, const Access& a) const {
  return wireLegal(net, a.layer, a.node, target) && stubLegal(net, target, a);
}

void Router::buildGraph() {
  const GridInfo& g = res.grid;
  int NP = NP_;
  G_ = Graph(5 * NP + 2);
  int S = 5 * NP, T = 5 * NP + 1;
  for (int p = 0; p < NP; ++p) {
    if (!g.valid(p)) continue;
    int ix = p % g.NX, iy = p / g.NX;
    const int dx[4] = {1, -1, 0, 0}, dy[4] = {0, 0, 1, -1};
    for (int k = 0; k < 4; ++k) {
      int q = g.node(ix + dx[k], iy + dy[k]);
      if (!g.valid(q)) continue;
      bool horiz = dy[k] == 0;
      for (int grp = 0; grp < 5; ++grp) {
        int m = kLayerOf[grp];
        uint8_t kind = horiz == kHorizontal[m] ? E_PREF : E_NONPREF;
        int to = (m == 1 ? 1 : grp) * NP + q;  // planar moves on Metal2 land on the plain Metal2 vertex
        boost::add_edge(grp * NP + p, to, EdgeP{kind}, G_);
      }
    }
    boost::add_edge(0 * NP + p, 3 * NP + p, EdgeP{E_VIA1}, G_);  // Metal1 up
    boost::add_edge(1 * NP + p, 0 * NP + p, EdgeP{E_VIA1}, G_);  // Metal2 down
    boost::add_edge(1 * NP + p, 2 * NP + p, EdgeP{E_VIA2}, G_);  // Metal2 up
    boost::add_edge(2 * NP + p, 4 * NP + p, EdgeP{E_VIA2}, G_);  // Metal3 down
    for (int grp = 0; grp < 3; ++grp) boost::add_edge(S, grp * NP + p, EdgeP{E_SRC}, G_);
    for (int grp = 0; grp < 5; ++grp) boost::add_edge(grp * NP + p, T, EdgeP{E_DST}, G_);
  }
}

Query Router::makeQuery(int net, const NetRoute& tree, const std::vector<int>& srcTargets, int goal) const {
  const GridInfo& g = res.grid;
  Query q;
  q.net = net;
  for (int m = 0; m < 3; ++m) q.noPlanar[m] = classOf(net).noPlanar[m];
  // keep off the nodes other nets' terminals are reached from, where it can
  q.foreign.assign(NP_, 0);
  for (size_t t = 0; t < res.targets.size(); ++t) {
    const std::string& l = res.targets[t].label;
    if (res.targets[t].net == netName(net) || l.rfind("rail ", 0) == 0) continue;
    for (auto& a : access_[t]) q.foreign[a.node] = 1;
  }
  for (int m = 0; m < 3; ++m) {
    q.state[m].assign(NP_, BLOCKED);
    q.src[m].assign(NP_, -1);
    q.dst[m].assign(NP_, -1);
    for (int p = 0; p < NP_; ++p)
      if (wireLegal(net, m, p, -1)) q.state[m][p] = FREE;
  }
  for (int v = 0; v < 2; ++v) {
    q.via[v].assign(NP_, 0);
    for (int p = 0; p < NP_; ++p) q.via[v][p] = viaLegal(net, v, p, tree);
  }
  auto fb = forbid.find(tree.net);
  if (fb != forbid.end())
    for (auto& [m, p] : fb->second) q.state[m][p] = BLOCKED;
  // a wide connection starts from the net's wide wiring only
  bool wideOnly = cls_.count(net) && !thinNow_;
  auto from = [&](int m, int p) {
    if (!wideOnly || !tree.thin.count({m, p})) q.src[m][p] = 0;
  };
  for (int m = 0; m < 3; ++m)
    for (auto& e : tree.edges[m]) from(m, e.first), from(m, e.second);
  for (int v = 0; v < 2; ++v)
    for (int p : tree.vias[v]) from(v, p), from(v + 1, p);
  for (auto& s : tree.stubs) {
    if (wideOnly && s.thin) continue;
    q.src[s.layer][s.node] = 0;
    if (q.state[s.layer][s.node] == BLOCKED && wireLegal(net, s.layer, s.node, s.target))
      q.state[s.layer][s.node] = SOURCE_ONLY;
  }
  // a via beside a terminal its covering stub joins: the stub spans the gap
  auto viaAt = [&](int t, const Access& a) {
    if (!covers(net, t) || a.len == 0) return;
    for (int v = 0; v < 2; ++v)
      if ((a.layer == v || a.layer == v + 1) && !q.via[v][a.node]) q.via[v][a.node] = viaLegal(net, v, a.node, tree, t);
  };
  for (int t : srcTargets)
    for (auto& a : access_[t]) {
      if (!accessLegal(net, t, a)) continue;
      viaAt(t, a);
      if (q.state[a.layer][a.node] == BLOCKED) q.state[a.layer][a.node] = SOURCE_ONLY;
      int& c = q.src[a.layer][a.node];
      if (c < 0 || c > a.len) c = a.len;
    }
  for (auto& a : access_[goal]) {
    if (!accessLegal(net, goal, a)) continue;
    viaAt(goal, a);
    if (q.state[a.layer][a.node] == BLOCKED) q.state[a.layer][a.node] = GOAL_ONLY;
    int& c = q.dst[a.layer][a.node];
    if (c < 0 || c > a.len) c = a.len;
    q.goals.push_back({g.x(a.node), g.y(a.node), a.len});
  }
  return q;
}

// ---- A* on the grid graph

struct EdgeOk {
  const Router* r = nullptr;
  const Query* q = nullptr;
  bool operator()(const Graph::edge_descriptor& e) const {
    const Graph& G = r->G_;
    int NP = r->NP_;
    int u = static_cast<int>(boost::source(e, G)), v = static_cast<int>(boost::target(e, G));
    uint8_t k = G[e].kind;
    if (k == E_SRC) return q->src[kLayerOf[v / NP]][v % NP] >= 0;
    if (k == E_DST) return q->dst[kLayerOf[u / NP]][u % NP] >= 0;
    int pu = u % NP, pv = v % NP;
    uint8_t su = q->state[kLayerOf[u / NP]][pu], sv = q->state[kLayerOf[v / NP]][pv];
    if (!(su == FREE || su == SOURCE_ONLY) || !(sv == FREE || sv == GOAL_ONLY)) return false;
    if (k == E_VIA1) return q->via[0][pu];
    if (k == E_VIA2) return q->via[1][pu];
    return !q->noPlanar[kLayerOf[u / NP]];
  }
};

struct EdgeWeight {
  const Router* r = nullptr;
  const Query* q = nullptr;
  long operator()(const Graph::edge_descriptor& e) const {
    const Graph& G = r->G_;
    int NP = r->NP_, g = r->res.grid.g;
    int u = static_cast<int>(boost::source(e, G)), v = static_cast<int>(boost::target(e, G));
    switch (G[e].kind) {
      case E_PREF: return g + q->foreign[v % NP] * r->penalty_;
      case E_NONPREF: return 3 * g + q->foreign[v % NP] * r->penalty_;  // allowed, but the preferred direction wins
      case E_VIA1:
      case E_VIA2: return g + q->foreign[v % NP] * r->penalty_;
      case E_SRC: return q->src[kLayerOf[v / NP]][v % NP];
      default: return q->dst[kLayerOf[u / NP]][u % NP];
    }
  }
};

namespace {

using FG = boost::filtered_graph<Graph, EdgeOk>;
using Vertex = Graph::vertex_descriptor;

struct Found {};
struct PastBound {};

// Stops the search at the goal, and past `limit` vertices examined: with a
// consistent heuristic (below) A* examines each vertex at most once.
struct GoalVisitor : boost::default_astar_visitor {
  Vertex goal;
  long* examined;
  long limit;
  GoalVisitor(Vertex g, long* n, long lim) : goal(g), examined(n), limit(lim) {}
  template <class Gr>
  void examine_vertex(Vertex u, const Gr&) {
    if (++*examined > limit) throw PastBound();
    if (u == goal) throw Found();
  }
};

// Manhattan distance plus the goal's stub: never more than the real cost, and
// consistent: a step of one grid pitch costs at least one pitch, a via step
// costs at least nothing, and the step from a goal node to the goal costs the
// stub its own entry in goals counts
struct Heuristic : boost::astar_heuristic<FG, long> {
  const Query* q;
  const GridInfo* g;
  int NP;
  Heuristic(const Query* q_, const GridInfo* g_, int np) : q(q_), g(g_), NP(np) {}
  long operator()(Vertex v) const {
    if (static_cast<int>(v) >= 5 * NP) return 0;
    int p = static_cast<int>(v) % NP, x = g->x(p), y = g->y(p);
    long best = std::numeric_limits<long>::max() / 4;
    for (auto& gl : q->goals) best = std::min<long>(best, std::abs(x - gl[0]) + std::abs(y - gl[1]) + gl[2]);
    return best;
  }
};

}  // namespace

bool Router::search(const Query& q, Path& path) const {
  if (q.goals.empty()) return false;
  FG fg(G_, EdgeOk{this, &q});
  size_t nv = boost::num_vertices(G_);
  Vertex S = 5 * NP_, T = 5 * NP_ + 1;
  std::vector<Vertex> pred(nv);
  std::vector<long> dist(nv), rank(nv);
  std::vector<boost::default_color_type> color(nv);
  auto idx = boost::get(boost::vertex_index, fg);
  auto weight = boost::make_function_property_map<Graph::edge_descriptor, long>(EdgeWeight{this, &q});
  long examined = 0;
  try {
    boost::astar_search(fg, S, Heuristic(&q, &res.grid, NP_),
                        boost::visitor(GoalVisitor(T, &examined, static_cast<long>(nv)))
                            .predecessor_map(boost::make_iterator_property_map(pred.begin(), idx))
                            .distance_map(boost::make_iterator_property_map(dist.begin(), idx))
                            .rank_map(boost::make_iterator_property_map(rank.begin(), idx))
                            .color_map(boost::make_iterator_property_map(color.begin(), idx))
                            .weight_map(weight));
  } catch (Found&) {
    path.clear();
    for (Vertex v = pred[T]; v != S; v = pred[v])
      path.push_back({kLayerOf[v / NP_], static_cast<int>(v % NP_)});
    std::reverse(path.begin(), path.end());
    return true;
  } catch (PastBound&) {
    fail("net " + netName(q.net) + ": the path search examined more vertices than the routing graph's " +
         std::to_string(nv));
  }
  return false;
}

static bool treeHas(const NetRoute& t, int m, int p) {
  for (auto& e : t.edges[m])
    if (e.first == p || e.second == p) return true;
  if ((m < 2 && t.vias[m].count(p)) || (m > 0 && t.vias[m - 1].count(p))) return true;
  for (auto& s : t.stubs)
    if (s.layer == m && s.node == p) return true;
  return false;
}

void Router::addPath(NetRoute& tree, NetRoute& delta, const Path& path, const std::vector<int>& srcTargets, int goal,
                     const Query& q) const {
  const GridInfo& g = res.grid;
  auto addStub = [&](int m, int p, const std::vector<int>& targets) {
    const Access* best = nullptr;
    int bestT = -1;
    for (int t : targets)
      for (auto& a : access_[t])
        if (a.layer == m && a.node == p && (!best || a.len < best->len) && accessLegal(q.net, t, a)) {
          best = &a;
          bestT = t;
        }
    if (!best) return;
    Stub s = makeStub(g, *best, bestT);
    s.thin = thinNow_ && cls_.count(q.net);
    tree.stubs.push_back(s);
    delta.stubs.push_back(s);
  };
  if (!treeHas(tree, path.front().first, path.front().second))
    addStub(path.front().first, path.front().second, srcTargets);
  for (size_t i = 0; i + 1 < path.size(); ++i) {
    auto [m1, p1] = path[i];
    auto [m2, p2] = path[i + 1];
    if (m1 == m2) {
      std::pair<int, int> e{std::min(p1, p2), std::max(p1, p2)};
      tree.edges[m1].insert(e);
      delta.edges[m1].insert(e);
    } else {
      int v = std::min(m1, m2);
      tree.vias[v].insert(p1);
      delta.vias[v].insert(p1);
    }
  }
  addStub(path.back().first, path.back().second, {goal});
}

// the net's wiring at its class sizes: later nets keep clear of the widest it may be drawn
void Router::registerRoute(const NetRoute& r) {
  const GridInfo& g = res.grid;
  int net = netId(r.net);
  bool was = thinNow_;
  for (int m = 0; m < 3; ++m)
    for (auto& e : r.edges[m]) {
      thinNow_ = was || r.thinEdge(m, e);
      Box a = squareOf(net, m, e.first), b = squareOf(net, m, e.second);
      addObs(m, mkbox(std::min(X0(a), X0(b)), std::min(Y0(a), Y0(b)), std::max(X1(a), X1(b)), std::max(Y1(a), Y1(b))),
             net, -1);
    }
  for (int v = 0; v < 2; ++v)
    for (int p : r.vias[v]) {
      thinNow_ = was || r.thinVia(v, p);
      const NetClass& c = classOf(net);
      auto [cx, cy] = arrayCentre(g, c, g.x(p), g.y(p));
      for (auto& cut : arrayCuts(cx, cy, c.cuts, c.dir)) addObs(3 + v, cut, net, -1);
      addObs(v, padBox(g, c, g.x(p), g.y(p)), net, -1);
      addObs(v + 1, padBox(g, c, g.x(p), g.y(p)), net, -1);
    }
  for (auto& s : r.stubs) {
    thinNow_ = was || s.thin || r.thin.count({s.layer, s.node});
    addObs(s.layer, squareOf(net, s.layer, s.node), net, -1);
    Stub t = s;
    t.cover = covers(net, s.target);
    t.thin = thinNow_ || !cls_.count(net);
    if (s.len > 0) addObs(s.layer, stubBox(t, stubSpan(g, &classOf(net), t), stubReach(g, &classOf(net), t)), net, -1);
  }
  thinNow_ = was;
}

static long boxDist(const Box& a, const Box& b) {
  long dx = std::max({0, X0(b) - X1(a), X0(a) - X1(b)});
  long dy = std::max({0, Y0(b) - Y1(a), Y0(a) - Y1(b)});
  return dx + dy;
}

bool Router::routeNet(const std::string& net, NetRoute& out, const std::string* mirrorNet,
                      const std::map<int, int>* mirrorTarget) {
  const GridInfo& g = res.grid;
  out = NetRoute();
  out.net = net;
  std::vector<int> tg = targetsOf(net);
  if (tg.size() < 2) return true;  // nothing to connect
  for (int t : tg)
    if (access_[t].empty()) {
      failure = "net " + net + ": " + res.targets[t].label + " has no grid node within reach on Metal1-3";
      return false;
    }
  // start from the rail, else the pin, else the first terminal; a sized net
  // from its largest current (a rail first), and its wide targets first
  int id = netId(net);
  bool sized = cls_.count(id);
  int start = tg[0];
  for (int t : tg)
    if (res.targets[t].label.rfind("pin ", 0) == 0) start = t;
  for (int t : tg)
    if (res.targets[t].label.rfind("rail ", 0) == 0) start = t;
  if (sized)
    for (int t : tg)
      if (tcur_[t] > tcur_[start] * (1 + 1e-9) && res.targets[start].label.rfind("rail ", 0) != 0) start = t;
  std::vector<int> done{start};
  // a terminal whose own metal touches the net's metal already reached (a
  // load resistor's head on its rail) needs no wire
  auto joinedByMetal = [&](int t) {
    for (int d : done)
      for (auto& [ma, a] : res.targets[t].shapes)
        for (auto& [mb, b] : res.targets[d].shapes)
          if (ma >= 0 && ma == mb && connects(a, b)) return true;
    return false;
  };
  // each pass but the last adds a target: at most as many passes as targets
  bool grew = true;
  for (size_t pass = 0; grew; ++pass) {
    if (pass == tg.size())
      fail("net " + net + ": terminals joined by metal still found after " + std::to_string(pass) + " passes");
    grew = false;
    for (int t : tg)
      if (std::find(done.begin(), done.end(), t) == done.end() && joinedByMetal(t)) done.push_back(t), grew = true;
  }
  // one connection to each target not yet reached
  for (size_t left = tg.size() - done.size(); left > 0; --left) {
    int next = -1;
    long best = 0;
    bool wideLeft = false;
    for (int t : tg)
      wideLeft |= sized && std::find(done.begin(), done.end(), t) == done.end() && !thinTarget(t);
    for (int t : tg) {
      if (std::find(done.begin(), done.end(), t) != done.end()) continue;
      if (wideLeft && thinTarget(t)) continue;
      long d = std::numeric_limits<long>::max();
      for (int c : done)
        for (auto& a : res.targets[t].shapes)
          for (auto& b : res.targets[c].shapes) d = std::min(d, boxDist(a.second, b.second));
      if (next < 0 || d < best) {
        next = t;
        best = d;
      }
    }
    // a wide connection of a sized net never feeds one device through
    // another's metal or a pin: it starts from the net's wide wiring or a rail
    // a pair's legs are mirror images: a branch is thin only if it is on both
    thinNow_ = sized && thinTarget(next) && (!mirrorTarget || thinTarget(mirrorTarget->at(next)));
    std::vector<int> from;
    for (int t : done)
      if (!sized || thinNow_ || out.stubs.empty() || res.targets[t].label.rfind("rail ", 0) == 0)
        from.push_back(t);
    std::set<std::pair<int, int>> before;
    for (int m = 0; m < 3; ++m)
      for (auto& e : out.edges[m]) before.insert({m, e.first}), before.insert({m, e.second});
    for (int v = 0; v < 2; ++v)
      for (int p : out.vias[v]) before.insert({v, p}), before.insert({v + 1, p});
    for (auto& s : out.stubs) before.insert({s.layer, s.node});
    Query q = makeQuery(id, out, from, next);
    if (mirrorNet) {
      // the mirror image must be free for the other leg too
      bool ok = true;
      NetRoute mt = mirrorRoute(out, g, *mirrorTarget, access_, ok);
      std::vector<int> mdone;
      for (int t : from) mdone.push_back(mirrorTarget->at(t));
      Query qn = makeQuery(netId(*mirrorNet), mt, mdone, mirrorTarget->at(next));
      // a leg whose terminals all lie on one side stays on that side
      bool left = true, right = true;
      for (int t : tg)
        for (auto& s : res.targets[t].shapes) {
          left &= X1(s.second) < g.W / 2;
          right &= X0(s.second) > g.W / 2;
        }
      for (int m = 0; m < 3; ++m)
        for (int p = 0; p < NP_; ++p) {
          int mp = g.mirror(p);
          uint8_t a = q.state[m][p], b = qn.state[m][mp], s = BLOCKED;
          if (a == FREE && b == FREE) s = FREE;
          else if (a != BLOCKED && b != BLOCKED && a != SOURCE_ONLY && b != SOURCE_ONLY) s = GOAL_ONLY;
          else if (a != BLOCKED && b != BLOCKED && a != GOAL_ONLY && b != GOAL_ONLY) s = SOURCE_ONLY;
          if ((left && g.x(p) >= g.W / 2) || (right && g.x(p) <= g.W / 2)) s = BLOCKED;
          q.state[m][p] = s;
          if (qn.src[m][mp] < 0) q.src[m][p] = -1;
          if (qn.dst[m][mp] < 0) q.dst[m][p] = -1;
        }
      for (int v = 0; v < 2; ++v)
        for (int p = 0; p < NP_; ++p) q.via[v][p] = q.via[v][p] && qn.via[v][g.mirror(p)];
      q.goals.clear();
      for (int m = 0; m < 3; ++m)
        for (int p = 0; p < NP_; ++p)
          if (q.dst[m][p] >= 0) q.goals.push_back({g.x(p), g.y(p), q.dst[m][p]});
    }
    Path path;
    bool found = search(q, path);
    // what the search cannot see, as it checks each node against what was
    // there before: two via arrays of the path too close together (down and
    // up again beside each other), or a node of the path near the stub its
    // own end adds but not joined to it (a notch), or joined to it through
    // its own metal while the path goes round on another layer (a loop).
    // Close that via or node and search again, at most kCloses times: each
    // try is a whole search, and the cells take at most 1.
    const int kCloses = 64;
    for (int closed = 0; found; ++closed) {
      std::vector<std::pair<int, int>> vias;  // (via layer, node)
      for (size_t i = 0; i + 1 < path.size(); ++i)
        if (path[i].first != path[i + 1].first) vias.push_back({std::min(path[i].first, path[i + 1].first), path[i].second});
      std::pair<int, int> clash{-1, -1};
      for (size_t i = 0; i < vias.size() && clash.first < 0; ++i)
        for (size_t j = i + 1; j < vias.size() && clash.first < 0; ++j)
          if (vias[i].first == vias[j].first && viasClash(id, vias[i].second, vias[j].second)) clash = vias[j];
      // a via on a pin's own node leaves the pin's Metal2 below the minimum
      // area (Mn.d 0.144 um2): the pin is reached along Metal2 instead
      for (auto& v : vias)
        for (int t : tg)
          for (auto& a : access_[t])
            if (clash.first < 0 && a.len == 0 && a.node == v.second && res.targets[t].label.rfind("pin ", 0) == 0)
              clash = v;
      std::pair<int, int> notch{-1, -1};
      if (clash.first < 0) {
        if (!treeHas(out, path.front().first, path.front().second)) notch = pathNotch(id, path, path.front(), from);
        if (notch.first < 0) notch = pathNotch(id, path, path.back(), {next});
        if (notch.first < 0) break;
      }
      if (closed == kCloses) {
        thinNow_ = false;
        failure = "net " + net + ": to " + res.targets[next].label + ", still a via clash or a notch on the path after " +
                  std::to_string(kCloses) + " closed vias and nodes";
        failedNet = net;
        return false;
      }
      if (clash.first >= 0) q.via[clash.first][clash.second] = 0;
      else q.state[notch.first][notch.second] = BLOCKED;
      found = search(q, path);
    }
    if (!found) {
      thinNow_ = false;
      failure = "net " + net + ": no free path to " + res.targets[next].label;
      failedNet = net;
      return false;
    }
    NetRoute delta;
    delta.net = net;
    addPath(out, delta, path, from, next, q);
    if (thinNow_) {  // what this connection added is thin
      for (auto& [m, p] : path)
        if (!before.count({m, p})) out.thin.insert({m, p});
      for (auto& s : delta.stubs)
        if (!before.count({s.layer, s.node})) out.thin.insert({s.layer, s.node});
    }
    registerRoute(delta);
    thinNow_ = false;
    done.push_back(next);
  }
  return true;
}

std::vector<std::pair<int, int>> Router::badNodes(const NetRoute& t) const {
  auto it = netIds_.find(t.net);
  int net = it == netIds_.end() ? -2 : it->second;
  std::map<std::pair<int, int>, int> nodes;  // (metal, node) -> stub target or -1
  for (int m = 0; m < 3; ++m)
    for (auto& e : t.edges[m]) {
      nodes.emplace(std::make_pair(m, e.first), -1);
      nodes.emplace(std::make_pair(m, e.second), -1);
    }
  for (int v = 0; v < 2; ++v)
    for (int p : t.vias[v]) {
      nodes.emplace(std::make_pair(v, p), -1);
      nodes.emplace(std::make_pair(v + 1, p), -1);
    }
  for (auto& s : t.stubs) nodes[{s.layer, s.node}] = s.target;
  std::set<std::pair<int, int>> bad;
  bool was = thinNow_;
  for (int m = 0; m < 3; ++m)  // a sized net runs no wide wire on a metal kept for stubs and pads
    for (auto& e : t.edges[m]) {
      thinNow_ = was || t.thinEdge(m, e);
      if (classOf(net).noPlanar[m]) bad.insert({m, e.first}), bad.insert({m, e.second});
    }
  for (auto& [k, owner] : nodes) {
    thinNow_ = was || t.thin.count(k);
    if (!wireLegal(net, k.first, k.second, owner)) bad.insert(k);
  }
  std::map<std::pair<int, int>, int> covered;  // (metal, node) -> the target its covering stub joins
  for (auto& s : t.stubs) {
    thinNow_ = was || s.thin;
    if (covers(net, s.target) && s.len > 0) covered[{s.layer, s.node}] = s.target;
  }
  for (int v = 0; v < 2; ++v)
    for (int p : t.vias[v]) {
      thinNow_ = was || t.thinVia(v, p);
      int owner = covered.count({v, p}) ? covered[{v, p}] : covered.count({v + 1, p}) ? covered[{v + 1, p}] : -1;
      if (!viaLegal(net, v, p, t, owner)) {
        bad.insert({v, p});
        bad.insert({v + 1, p});
      }
    }
  for (auto& s : t.stubs) {
    thinNow_ = was || s.thin;
    Access a{s.layer, s.node, s.len, s.box, s.x1, s.y1, s.term};
    if (!stubLegal(net, s.target, a)) bad.insert({s.layer, s.node});
  }
  // the route's own via arrays of one layer keep the cut spacing from each
  // other: a leg not yet registered (a moved mirror image) is not among the
  // obstacles viaLegal looks at
  for (int v = 0; v < 2; ++v) {
    std::vector<std::pair<int, Box>> arrays;
    for (int p : t.vias[v]) {
      thinNow_ = was || t.thinVia(v, p);
      const NetClass& c = classOf(net);
      auto [cx, cy] = arrayCentre(res.grid, c, res.grid.x(p), res.grid.y(p));
      int a = arrayHalf(c.cuts);
      arrays.push_back({p, mkbox(cx - a, cy - a, cx + a, cy + a)});
    }
    for (size_t i = 0; i < arrays.size(); ++i)
      for (size_t j = i + 1; j < arrays.size(); ++j)
        if (overlaps(grown(arrays[i].second, rules::kCutSpace), arrays[j].second))
          for (int p : {arrays[i].first, arrays[j].first}) bad.insert({v, p}), bad.insert({v + 1, p});
  }
  thinNow_ = was;
  return std::vector<std::pair<int, int>>(bad.begin(), bad.end());
}

std::vector<std::string> Router::defaultOrder() const {
  std::vector<std::string> order, seen;
  for (auto& p : place_.pairs) {
    order.push_back(p.p);
    seen.push_back(p.p);
    seen.push_back(p.n);
  }
  std::vector<std::string> rails;
  for (auto& t : res.targets) {
    if (std::find(seen.begin(), seen.end(), t.net) != seen.end()) continue;
    seen.push_back(t.net);
    (isRailNet(t.net) ? rails : order).push_back(t.net);
  }
  order.insert(order.end(), rails.begin(), rails.end());
  return order;
}

bool Router::run(const std::vector<std::string>& order) {
  for (auto& net : order) {
    const PairLine* pair = nullptr;
    for (auto& p : place_.pairs)
      if (p.p == net || p.n == net) pair = &p;
    if (pair) {
      if (!routePair(*pair)) return false;
      continue;
    }
    NetRoute r;
    if (!routeNet(net, r, nullptr, nullptr)) return false;
    if (targetsOf(net).size() >= 2) res.nets.push_back(r);
  }
  return true;
}

RouteResult routeCell(const Placed& placed, const Place& place, const Template& t, const Currents* cur) {
  // Start over, at most 12 passes (each a whole routing; the flip-flop takes
  // 8): after a failed net with that net first; after a pair whose legs came
  // out unequal with the nodes where its mirror image collided closed to its
  // P leg, so P crosses elsewhere. The best complete result is kept (fewest
  // pairs past tolerance, then the least total mismatch); the match check
  // judges it afterwards. No complete result in 12 passes stops the run.
  // Legs still unequal on the best pass get meanders (balancePairs), on that
  // pass's router, after sizing.
  std::vector<std::string> order;
  std::string lastFailure;
  std::map<std::string, std::set<std::pair<int, int>>> forbid;
  std::unique_ptr<Router> best;
  std::pair<int, long long> bestScore{-1, 0};
  for (int attempt = 0; attempt < 12; ++attempt) {
    auto rp = std::make_unique<Router>(placed, place, t, cur);
    Router& r = *rp;
    r.forbid = forbid;
    if (order.empty()) order = r.defaultOrder();
    if (r.run(order)) {
      std::pair<int, long long> score{0, 0};
      for (auto& pr : place.pairs) {
        long long a = -1, b = -1;
        for (auto& n : r.res.nets) {
          if (n.net == pr.p) a = n.length(r.res.grid.g);
          if (n.net == pr.n) b = n.length(r.res.grid.g);
        }
        score.first += std::llabs(a - b) > matchTolerance(a, b);
        score.second += std::llabs(a - b);
      }
      bool done = score.second == 0 || r.retry.empty();
      std::map<std::string, std::set<std::pair<int, int>>> retry = r.retry;
      if (bestScore.first < 0 || score < bestScore) {
        bestScore = score;
        best = std::move(rp);
        best->res.tries = attempt + 1;
      }
      if (done) break;
      bool grew = false;
      for (auto& [net, nodes] : retry)
        for (auto& n : nodes) grew |= forbid[net].insert(n).second;
      if (!grew) break;
      continue;
    }
    if (bestScore.first >= 0) break;
    lastFailure += (lastFailure.empty() ? "" : "; ") + std::string("pass ") + std::to_string(attempt + 1) + ": " + r.failure;
    std::string first = r.failedNet;
    for (auto& p : place.pairs)
      if (p.n == first) first = p.p;
    auto it = std::find(order.begin(), order.end(), first);
    if (it == order.end() || it == order.begin()) break;
    order.erase(it);
    order.insert(order.begin(), first);
  }
  if (bestScore.first >= 0) {
    RouteResult& res = best->res;
    if (res.tries > 1)
      res.notes.push_back("routed on pass " + std::to_string(res.tries) +
                          " (earlier passes: a net unrouted or a pair's legs unequal)");
    if (cur) sizeRoutes(res, place, *cur, t);
    best->balancePairs();
    return res;
  }
  fail("routing failed: " + lastFailure);
}

}  // namespace agil
