// Internals of the router, shared by router.cpp (nets, A*) and pairs.cpp.
#pragma once
#include <array>
#include <boost/graph/adjacency_list.hpp>
#include <map>
#include <string>
#include <vector>

#include "router/router.h"

namespace agil {

enum : uint8_t { BLOCKED = 0, FREE = 1, GOAL_ONLY = 2, SOURCE_ONLY = 3 };
enum : uint8_t { E_PREF, E_NONPREF, E_VIA1, E_VIA2, E_SRC, E_DST };

// a shape the router keeps clear of; layer 0..2 metal, 3 Via1, 4 Via2
struct Obs {
  int layer;
  Box box;
  int net;    // -1: belongs to no net, blocks all
  int owner;  // target whose shape this is, -1 if none
  bool wide;
};

// one way onto a target: a node on its layer and the stub from there
struct Access {
  int layer, node, len;
  Box box;  // drawn stub, empty when len 0
  int x1, y1;
  Box term;  // the target shape it lands on
};

struct EdgeP {
  uint8_t kind = 0;
};
using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::directedS, boost::no_property, EdgeP>;

struct Query {
  int net = -1;
  std::vector<uint8_t> state[3];
  std::vector<uint8_t> via[2];
  std::vector<int> src[3], dst[3];
  bool noPlanar[3] = {false, false, false};
  std::vector<uint8_t> foreign;  // a node another net's terminal is reached from (it costs more)
  std::vector<std::array<int, 3>> goals;  // x, y, stub: for the heuristic
};

// a found path: (metal, node) from source to goal
using Path = std::vector<std::pair<int, int>>;

class Router {
 public:
  Router(const Placed& placed, const Place& place, const Template& t, const Currents* cur = nullptr);
  bool run(const std::vector<std::string>& order);
  std::vector<std::string> defaultOrder() const;

  RouteResult res;
  std::string failure;      // which connection failed
  std::string failedNet;
  // nodes a pair's P leg must not use (from earlier tries) and, after this
  // try, the nodes where a pair's mirror image collided while its legs came
  // out unequal
  std::map<std::string, std::set<std::pair<int, int>>> forbid, retry;

  // --- used by pairs.cpp and tests
  const GridInfo& grid() const { return res.grid; }
  int netId(const std::string& n);
  std::string netName(int id) const;
  long penalty_ = 0;  // extra cost of a step onto a node another net's terminal is reached from (2 grid steps)
  std::vector<int> targetsOf(const std::string& net) const;
  bool routeNet(const std::string& net, NetRoute& out, const std::string* mirrorNet,
                const std::map<int, int>* mirrorTarget);
  bool routePair(const PairLine& pair);
  void registerRoute(const NetRoute& r);
  bool wireLegal(int net, int m, int p, int exceptOwner) const;
  // exceptOwner: the target a covering stub joins to this node (its shape may come near the pad)
  bool padLegal(int net, int m, int p, int exceptOwner = -1) const;
  bool viaLegal(int net, int v, int p, const NetRoute& tree, int exceptOwner = -1) const;
  bool accessLegal(int net, int target, const Access& a) const;
  bool viasClash(int net, int p, int r) const;  // via arrays at nodes p and r too close
  // a node of path whose metal comes near the stub its end `end` gets onto one
  // of targets without joining it, or joins it off the path's own layer
  // ({-1, -1}: none)
  std::pair<int, int> pathNotch(int net, const Path& path, std::pair<int, int> end,
                                const std::vector<int>& targets) const;
  const std::vector<Access>& accessOf(int target) const { return access_[target]; }
  // nodes of the tree that break a rule for its net (given the shapes registered so far)
  std::vector<std::pair<int, int>> badNodes(const NetRoute& t) const;
  // length balancing (router/balance.cpp): each pair whose legs still differ
  // by more than the match tolerance gets U bumps on its shorter leg (and,
  // under 500 nm, one on the longer), on thin edges with free room; a pair
  // with no room keeps its mismatch, with a note, for the match check
  void balancePairs();
  long long hiddenStubs(const NetRoute& n) const;

 private:
  const Placed& placed_;
  const Place& place_;
  const Template& tmpl_;
  std::map<std::string, int> netIds_;
  std::vector<Obs> obs_;
  std::vector<std::vector<int>> wireHits_[3], padHits_[3], cutHits_[2];
  std::vector<std::vector<Access>> access_;
  Graph G_;
  int NP_ = 0;

  void addObs(int layer, const Box& b, int net, int owner);
  bool addBumps(NetRoute& n, long long add);
  bool stubLegal(int net, int target, const Access& a) const;
  Query makeQuery(int net, const NetRoute& tree, const std::vector<int>& srcTargets, int goal) const;
  bool search(const Query& q, Path& path) const;
  // sizes (router/sizing.cpp's NetClass): thin unless the currents say otherwise
  std::map<int, NetClass> cls_;
  NetClass thin_;
  int reachWire_[3] = {0, 0, 0}, reachPad_[3] = {0, 0, 0}, reachCut_ = 0;  // obstacle hit radii
  const NetClass& classOf(int net) const;
  mutable bool thinNow_ = false;  // checking or registering a thin part: every net is thin
  std::vector<double> tcur_;      // each target's largest current (0 without currents)
  bool thinTarget(int t) const;
  bool covers(int net, int target) const;  // its stub onto target covers the target's shape
  Box squareOf(int net, int m, int p) const;  // the metal at a node: its wire block, or its via pad
  bool near(const Box& a, int m, bool wideA, const Obs& o) const;
  void addPath(NetRoute& tree, NetRoute& delta, const Path& path, const std::vector<int>& srcTargets, int goal,
               const Query& q) const;
  void buildGraph();
  friend struct EdgeOk;
  friend struct EdgeWeight;
};

// pairs.cpp
NetRoute mirrorRoute(const NetRoute& r, const GridInfo& g, const std::map<int, int>& targetMap,
                     const std::vector<std::vector<Access>>& access, bool& ok);
void pruneRoute(NetRoute& r, const GridInfo& g);
bool shiftRun(const NetRoute& t, int m, const std::vector<int>& run, int step, int d, unsigned mask, const GridInfo& g,
              NetRoute& out);
bool routeConnected(const NetRoute& r, const GridInfo& g);

}  // namespace agil
