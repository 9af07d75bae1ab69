// agil: the cell generator's command line (docs/flow.md).
//   agil devices <netlist.spice> [--out devices.txt]
//   agil layout --netlist N --place P --template T --footprints F --currents I --out layout.txt --match match.txt
//   agil match <layout.txt> <placement> [--out match.txt]
//   agil dff-model --order 7 --bits N --seed S --latency L [--measured FILE]
#include <iostream>
#include <map>
#include <sstream>

#include "model/dff.h"
#include "model/prbs.h"
#include "parsers/currents.h"
#include "parsers/footprints.h"
#include "parsers/layoutfile.h"
#include "parsers/netlist.h"
#include "parsers/place.h"
#include "parsers/tmpl.h"
#include "placer/placer.h"
#include "router/router.h"
#include "writer/atomic.h"
#include "writer/layout_writer.h"
#include "writer/match.h"

using namespace agil;

namespace {

const char* kUsage =
    "usage: agil devices <netlist.spice> [--out devices.txt]\n"
    "       agil layout --netlist N --place P --template T --footprints F --currents I --out layout.txt --match match.txt\n"
    "       agil match <layout.txt> <placement> [--out match.txt]\n"
    "       agil dff-model --order 7 --bits N --seed S --latency L [--measured FILE]\n";

// positional arguments and --key value options
struct Args {
  std::vector<std::string> pos;
  std::map<std::string, std::string> opt;
};

Args parseArgs(int argc, char** argv, const std::vector<std::string>& known) {
  Args a;
  for (int i = 2; i < argc; ++i) {
    std::string s = argv[i];
    if (s.rfind("--", 0) == 0) {
      std::string k = s.substr(2);
      if (std::find(known.begin(), known.end(), k) == known.end()) fail("unknown option " + s);
      if (i + 1 >= argc) fail("option " + s + " needs a value");
      if (a.opt.count(k)) fail("option " + s + " given twice");
      a.opt[k] = argv[++i];
    } else {
      a.pos.push_back(s);
    }
  }
  return a;
}

void emit(const std::string& text, const Args& a) {
  if (a.opt.count("out")) {
    AtomicFile f(a.opt.at("out"));
    f.write(text);
    f.commit();
  } else {
    std::cout << text;
  }
}

int cmdDevices(const Args& a) {
  if (a.pos.size() != 1) fail("devices takes one netlist");
  Netlist n = parseNetlist(a.pos[0]);
  std::string text;
  for (auto& l : deviceLines(n)) text += l + "\n";
  emit(text, a);
  return 0;
}

int report(const std::vector<PairMatch>& m) {
  if (const PairMatch* w = worstPair(m)) {
    std::cerr << "agil: pair " << w->p << " " << w->n << " mismatch " << w->mismatch << " nm > tolerance "
              << w->tol << " nm (legs " << w->lenP << " / " << w->lenN << ")\n";
    return 1;
  }
  return 0;
}

int cmdMatch(const Args& a) {
  if (a.pos.size() != 2) fail("match takes a layout.txt and a placement file");
  LayoutFile lf = parseLayoutFile(a.pos[0]);
  Place pl = parsePlace(a.pos[1]);
  if (pl.pairs.empty()) fail(a.pos[1] + ": no pair lines: nothing to check");
  auto m = measurePairs(lf, pl.pairs);
  emit(matchText(m), a);
  return report(m);
}

int cmdLayout(const Args& a) {
  for (const char* k : {"netlist", "place", "template", "footprints", "currents", "out", "match"})
    if (!a.opt.count(k)) fail(std::string("layout needs --") + k);
  if (!a.pos.empty()) fail("layout takes options only");
  Netlist n = parseNetlist(a.opt.at("netlist"));
  Place pl = parsePlace(a.opt.at("place"));
  Template t = parseTemplate(a.opt.at("template"));
  Footprints f = parseFootprints(a.opt.at("footprints"));
  Currents cur = parseCurrents(a.opt.at("currents"));
  checkPlace(pl, n, t);
  Placed placed = placeCell(n, pl, t, f);
  if (cur.cell != placed.cell) fail(cur.file + ": currents of cell " + cur.cell + ", not of " + placed.cell);
  RouteResult r = routeCell(placed, pl, t, &cur);
  for (auto& note : r.notes) std::cerr << "agil: note: " << note << "\n";
  auto problems = checkRoutes(placed, r);
  if (!problems.empty()) {
    for (auto& p : problems) std::cerr << "agil: check: " << p << "\n";
    fail("the routed layout failed its own check (" + std::to_string(problems.size()) + " problems)");
  }
  AtomicFile layout(a.opt.at("out"));
  layout.write(layoutText(placed, r));
  // measure the file as written, not the router's memory of it
  LayoutFile lf = parseLayoutFile(layout.tempPath());
  lf.file = a.opt.at("out");
  auto m = measurePairs(lf, pl.pairs);
  AtomicFile match(a.opt.at("match"));
  match.write(matchText(m));
  match.commit();
  if (report(m)) {
    std::cerr << matchText(m);
    return 1;  // layout.txt is not written: its pairs are out of tolerance
  }
  layout.commit();
  return 0;
}

// a required whole-number option within lo..hi
long intOption(const Args& a, const std::string& k, long lo, long hi) {
  if (!a.opt.count(k)) fail("dff-model needs --" + k);
  long v;
  if (!parseInt(a.opt.at(k), v)) fail("--" + k + ": " + a.opt.at(k) + " is not a whole number");
  if (v < lo || v > hi)
    fail("--" + k + " must be " + std::to_string(lo) + ".." + std::to_string(hi) + ", got " + a.opt.at(k));
  return v;
}

// The flip-flop's samples of periods L..L+n-1 for a PRBS input, or their
// comparison with a measured file: 0 equal, 1 differ.
int cmdDffModel(const Args& a) {
  if (!a.pos.empty()) fail("dff-model takes options only");
  // the wide bounds only keep the numbers in an int: prbs() and dffSamples()
  // reject a bad order, seed or latency with their own messages
  int order = static_cast<int>(intOption(a, "order", -1000, 1000));
  long seed = intOption(a, "seed", -1000000, 1000000);
  int latency = static_cast<int>(intOption(a, "latency", -1000, 1000));
  long n = intOption(a, "bits", 1, 10000000);  // a bound so a typo cannot eat the memory
  auto q = dffSamples(prbs(order, n, seed), latency);
  if (!a.opt.count("measured")) {
    std::ostringstream out;
    for (long k = 0; k < n; ++k) out << "sample " << k + latency << " " << q[k] << "\n";
    std::cout << out.str();
    return 0;
  }
  auto m = readMeasured(a.opt.at("measured"), latency, n);
  SampleDiff d = compareSamples(q, m);
  std::cout << "compare " << n << " samples, " << d.count << " differ, first at "
            << (d.first < 0 ? std::string("none") : std::to_string(d.first + latency)) << "\n";
  return d.count ? 1 : 0;
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 2) {
    std::cerr << kUsage;
    return 2;
  }
  std::string cmd = argv[1];
  try {
    if (cmd == "devices") return cmdDevices(parseArgs(argc, argv, {"out"}));
    if (cmd == "match") return cmdMatch(parseArgs(argc, argv, {"out"}));
    if (cmd == "layout")
      return cmdLayout(parseArgs(argc, argv, {"netlist", "place", "template", "footprints", "currents", "out", "match"}));
    if (cmd == "dff-model") {
      // exit 1 means "the samples differ" here, so bad input exits 2
      try {
        return cmdDffModel(parseArgs(argc, argv, {"order", "bits", "seed", "latency", "measured"}));
      } catch (const Error& e) {
        std::cerr << e.what() << "\n";
        return 2;
      }
    }
    std::cerr << "agil: unknown command " << cmd << "\n" << kUsage;
    return 2;
  } catch (const Error& e) {
    std::cerr << e.what() << "\n";
    return 1;
  }
}
