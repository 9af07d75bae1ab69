// The symbolic placement file (cells/*/*.place): cell, row, place, mirror,
// pair and pin lines.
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
  std::vector<PlaceLine> places;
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
