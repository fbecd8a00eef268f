// Model parameter file

#pragma once

#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace crevo {

class ParameterError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// A `name = value` file. Every name carries its unit (tdc_step_ps, dco_push_mhz_per_v),
// '#' starts a comment, and any other line is an error.
class Parameters {
 public:
  static Parameters load(const std::string &path);
  static Parameters parse(const std::string &text, const std::string &source = "text");

  bool has(const std::string &name) const;
  double get(const std::string &name) const;
  double get(const std::string &name, double fallback) const;
  void set(const std::string &name, double value);

  // Names that start with a prefix, such as every dco_point_ entry
  std::vector<std::string> names_with(const std::string &prefix) const;

  // Fail on a name that nothing has read, which is usually a misspelt one
  void check_all_used() const;

  std::string text() const;

 private:
  std::map<std::string, double> values_;
  mutable std::set<std::string> used_;
  std::string source_;
};

}  // namespace crevo
