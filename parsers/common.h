// Shared types of all agil parts: boxes (Boost.Polygon), layers, errors,
// tokenizing and number parsing.
#pragma once
#include <boost/polygon/polygon.hpp>
#include <stdexcept>
#include <string>
#include <vector>

namespace agil {

using Box = boost::polygon::rectangle_data<int>;
inline Box mkbox(int x0, int y0, int x1, int y1) {
  return Box(boost::polygon::interval_data<int>(x0, x1),
             boost::polygon::interval_data<int>(y0, y1));
}
inline int X0(const Box& b) { return boost::polygon::xl(b); }
inline int Y0(const Box& b) { return boost::polygon::yl(b); }
inline int X1(const Box& b) { return boost::polygon::xh(b); }
inline int Y1(const Box& b) { return boost::polygon::yh(b); }
// true when the open interiors overlap (touching edges do not count)
inline bool overlaps(const Box& a, const Box& b) {
  return boost::polygon::intersects(a, b, false);
}
// true when the boxes share at least one point (edges count)
inline bool touches(const Box& a, const Box& b) {
  return boost::polygon::intersects(a, b, true);
}
inline Box grown(Box b, int d) {
  boost::polygon::bloat(b, d);
  return b;
}

enum class Layer { Metal1, Metal2, Metal3, Metal4, Metal5, Via1, Via2, Via3, Via4 };
const char* layerName(Layer l);
bool parseLayer(const std::string& s, Layer& out);
// routing metal index 0..2 for Metal1..Metal3, -1 otherwise
int metalIndex(Layer l);

// Every error the tool reports: the text is already "file:line: message"
// or "agil: message".
struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};
[[noreturn]] void fail(const std::string& file, int line, const std::string& msg);
[[noreturn]] void fail(const std::string& msg);

struct Token {
  std::string text;
  int line;
};
// whitespace split of one line after cutting a comment starting with `comment`
std::vector<std::string> splitLine(const std::string& line, char comment);
std::vector<std::string> readLines(const std::string& file);

// strict integer: optional sign and digits only
bool parseInt(const std::string& s, long& out);
// SPICE number with scale suffix (f p n u m k meg g t), value in SI units
bool parseSpiceNumber(const std::string& s, double& out);
// SPICE length to whole nm; false when not a number or not on the 1 nm grid
bool spiceToNm(const std::string& s, long& nm);
// 900 -> "0.9u", 1000 -> "1u": the kit's PCell string form
std::string nmToMicronString(long nm);

}  // namespace agil
