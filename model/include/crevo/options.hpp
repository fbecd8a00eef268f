// Command-line options of the model tools

#pragma once

#include <algorithm>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace crevo {

// key=value options after the parameter file
class Options {
 public:
  Options(int argc, char **argv, int first) {
    for (int i = first; i < argc; ++i) {
      const std::string text = argv[i];
      const auto equals = text.find('=');
      if (equals == std::string::npos) throw std::runtime_error("option '" + text + "' is not key=value");
      values_[text.substr(0, equals)] = text.substr(equals + 1);
    }
  }
  double number(const std::string &key, double fallback) {
    if (!values_.count(key)) return fallback;
    return parse(key, values_[key]);
  }
  std::vector<double> list(const std::string &key, const std::vector<double> &fallback) {
    if (!values_.count(key)) return fallback;
    std::vector<double> found;
    std::stringstream items(values_[key]);
    std::string item;
    while (std::getline(items, item, ',')) found.push_back(parse(key, item));
    if (found.empty()) throw std::runtime_error("option " + key + " lists nothing");
    return found;
  }
  void check_all_used(const std::vector<std::string> &known) const {
    for (const auto &entry : values_)
      if (std::find(known.begin(), known.end(), entry.first) == known.end())
        throw std::runtime_error("unknown option " + entry.first);
  }

 private:
  static double parse(const std::string &key, const std::string &text) {
    std::size_t used = 0;
    double value = 0.0;
    try {
      value = std::stod(text, &used);
    } catch (const std::exception &) {
      used = 0;
    }
    if (used == 0 || used != text.size()) throw std::runtime_error("option " + key + " is not a number: '" + text + "'");
    return value;
  }
  std::map<std::string, std::string> values_;
};

}  // namespace crevo
