// The symbolic placement file (cells/*/*.place): cell, row, place, group,
// mirror, pair, wide and pin lines.
#pragma once
#include <string>
#include <vector>

#include "parsers/common.h"

namespace agil {

struct Netlist;
struct Template;

struct RowLine {
  std::string name;
  long y;
  int line;
};
struct PlaceLine {
  std::string dev, row;
  long col2;  // column in half columns: "1.5" is 3 (a device centred between two columns)
  long dx = 0, dy = 0;
  bool mirror = false;
  int line;
};
struct MirrorLine {
  std::string a, b;
  int line;
};
struct PairLine {
  std::string p, n;
  int line;
};
// group <name> <pattern> rows <row>[,<row>..] cols <col>,<col>[,..] <L>=<dev>,<dev>..
// a common-centroid group: pattern rows split by '/', one per named row;
// letter k of a pattern row goes to column k of cols; a letter's devices
// take its places in reading order (rows in turn, left to right)
struct GroupLine {
  std::string name, pattern;
  std::vector<std::string> devs;  // the device at each place, in reading order
  int line;
};
// wide <net> <tracks> <cuts>: the net's Metal2/Metal3 wires at least
// `tracks` tracks and its via arrays at least `cuts` cuts wherever its
// current does not already ask for more (a low-resistance net: the emitter
// paths of a degenerated pair); its thin branches (bases, pins) stay thin
struct WideLine {
  std::string net;
  int tracks, cuts;
  int line;
};
struct PinLine {
  std::string net;
  Layer layer;
  long x, y;
  int line;
};

struct Place {
  std::string file;
  std::string cell;
  long columns = 0;
  int cellLine = 0;
  std::vector<RowLine> rows;
  std::vector<PlaceLine> places;  // group places included (their line: the group's)
  std::vector<GroupLine> groups;
  std::vector<WideLine> wides;
  std::vector<MirrorLine> mirrors;
  std::vector<PairLine> pairs;
  std::vector<PinLine> pins;
  const RowLine* row(const std::string& name) const;
  const PlaceLine* place(const std::string& dev) const;
};

// the file on its own: syntax, numbers, duplicates, rows that exist
Place parsePlace(const std::string& file);
// against the netlist and template: devices, nets, ports, pins, mirror groups
void checkPlace(const Place& p, const Netlist& n, const Template& t);

// the rail nets: they are not pins, they connect to the template's rails
bool isRailNet(const std::string& net);

}  // namespace agil
