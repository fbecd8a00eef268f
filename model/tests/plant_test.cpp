// Known-answer tests of the DCO start

#include "crevo/parameters.hpp"
#include "crevo/plant.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <random>
#include <string>
#include <vector>

namespace {

using namespace crevo;

int passed = 0;
int failed = 0;

// Three points of a start as a deck would measure it, and the bias_en edge of the Dco tests
const std::vector<DcoStartPoint> kCurve = {{0.412e-6, -2100e-6}, {0.450e-6, -800e-6}, {0.600e-6, 150e-6}};
constexpr double kBias = 2e-6;

void report(const std::string &name, bool good, const std::string &detail) {
  std::printf("  %-44s %s  %s\n", name.c_str(), good ? "pass" : "FAIL", detail.c_str());
  std::fflush(stdout);
  (good ? passed : failed)++;
}

void near(const std::string &name, double got, double expected, double tolerance) {
  char detail[160];
  std::snprintf(detail, sizeof detail, "got %.12g, expected %.12g, off by %.2g within %.3g", got, expected,
                std::fabs(got - expected), tolerance);
  report(name, std::fabs(got - expected) <= tolerance, detail);
}

void same(const std::string &name, double got, double expected) {
  char detail[160];
  std::snprintf(detail, sizeof detail, "got %.17g, expected %.17g", got, expected);
  report(name, got == expected, detail);
}

void throws(const std::string &name, const std::function<void()> &action, const std::string &entry) {
  try {
    action();
  } catch (const ParameterError &error) {
    const std::string message = error.what();
    report(name, entry.empty() || message.find(entry) != std::string::npos, "refused: " + message);
    return;
  } catch (const std::exception &error) {
    report(name, false, std::string("failed with another error: ") + error.what());
    return;
  }
  report(name, false, "accepted");
}

PlantConfig with_curve(const std::vector<DcoStartPoint> &curve, double ripple_v) {
  PlantConfig config = PlantConfig::typical();
  config.dco_start = curve;
  config.ripple_v = ripple_v;
  config.ripple_hz = 10e6;
  config.ripple_phase_rad = 0.4;
  return config;
}

// Offset of the curve, interpolated afresh from its points
double curve_offset(const std::vector<DcoStartPoint> &curve, double since_bias) {
  if (since_bias <= curve.front().time_s) return curve.front().offset;
  for (std::size_t k = 1; k < curve.size(); ++k)
    if (since_bias <= curve[k].time_s) {
      const double fraction = (since_bias - curve[k - 1].time_s) / (curve[k].time_s - curve[k - 1].time_s);
      return curve[k - 1].offset + fraction * (curve[k].offset - curve[k - 1].offset);
    }
  return curve.back().offset;
}

// DCO cycles from start to stop by the midpoint rule in steps of about 1 ps, summed with compensation
double integrated_cycles(const PlantConfig &config, const Supply &supply, double frequency, double bias, double start,
                         double stop) {
  const long steps = std::max(1L, std::lround((stop - start) / 1e-12));
  const double step = (stop - start) / steps;
  double sum = 0.0;
  double carry = 0.0;
  for (long n = 0; n < steps; ++n) {
    const double time = start + (n + 0.5) * step;
    const double hz = frequency * (1.0 + curve_offset(config.dco_start, time - bias)) + config.dco_push_hz_per_v * supply.ripple(time);
    const double term = hz * step - carry;
    const double next = sum + term;
    carry = (next - sum) - term;
    sum = next;
  }
  return sum;
}

Parameters parameters(const std::string &curve) {
  return Parameters::parse("tdc_dither_0_ps = 3.0\ntdc_dither_1_ps = 6.0\n" + curve, "plant_test");
}

// Phase over the three-point curve against the integral, with ripple on the pushing term
void test_phase() {
  std::printf("phase over a three-point curve\n");
  const PlantConfig config = with_curve(kCurve, 0.02);
  const Supply supply(config);
  Dco dco(config, supply);
  dco.set_codes(17, 11, 16);
  const double start = kBias + kCurve.front().time_s;
  dco.start(start, 0.25);
  const double frequency = dco.frequency();

  const std::vector<std::pair<std::string, double>> stops = {
      {"20 ns into the first segment", start + 20e-9}, {"at the second point", kBias + 0.450e-6},
      {"in the second segment", kBias + 0.5e-6},        {"at the last point", kBias + 0.600e-6},
      {"300 ns after the last point", kBias + 0.9e-6},
  };
  for (const auto &stop : stops)
    near(stop.first, dco.phase_at(stop.second) - 0.25, integrated_cycles(config, supply, frequency, kBias, start, stop.second),
         1e-6);

  // Move the state into the first segment, then span the rest
  std::mt19937_64 random(3);
  dco.advance(kBias + 0.43e-6, random, false);
  near("from a state inside the first segment", dco.phase_at(kBias + 0.7e-6) - 0.25,
       integrated_cycles(config, supply, frequency, kBias, start, kBias + 0.7e-6), 1e-6);
  near("backward to the start", dco.phase_at(start), 0.25, 1e-6);

  // Find the next CKV edges in the ramp
  for (int edge = 1; edge <= 3; ++edge) {
    const double phase = std::floor(dco.phase()) + edge;
    near("time_of edge " + std::to_string(edge) + " in the ramp", dco.phase_at(dco.time_of(phase)), phase, 1e-9);
  }
}

// No CKV before the first point's time, and the phase from a start exactly there
void test_start() {
  std::printf("start in the plant\n");
  PlantConfig config = with_curve(kCurve, 0.0);
  config.dco_start_phase = 0.0;
  Plant plant(config, 5);
  plant.set_noise(false);

  // Raise bias_en at the first falling edge
  plant.rising_edge();
  plant.falling_edge();
  const double bias = plant.dco().time();
  Controls controls;
  controls.bias_en = true;
  plant.apply(controls);
  const double start = bias + kCurve.front().time_s;
  const double frequency = plant.dco().frequency();

  double last_silent = 0.0;
  while (!plant.rising_edge().oscillating) {
    last_silent = plant.last().fref_time;
    plant.falling_edge();
    plant.apply(controls);
  }
  const Measurement first = plant.last();
  char detail[160];
  std::snprintf(detail, sizeof detail, "last silent edge %.3f us, first running edge %.3f us after bias_en",
                (last_silent - bias) * 1e6, (first.fref_time - bias) * 1e6);
  report("no CKV before 0.412 us", last_silent < start && first.fref_time >= start, detail);
  near("first edge's phase from a start at 0.412 us", first.fref_phase,
       integrated_cycles(config, Supply(config), frequency, bias, start, first.fref_time), 1e-6);

  // Read the offset the measurements carry in each part of the curve
  auto offset_ppm = [&](const Measurement &measurement) { return (measurement.dco_frequency / frequency - 1.0) * 1e6; };
  auto expected_ppm = [&](const Measurement &measurement) { return curve_offset(kCurve, measurement.fref_time - bias) * 1e6; };
  near("dco_frequency at the first edge, ppm", offset_ppm(first), expected_ppm(first), 1e-6);
  for (const double mark : {0.5e-6, 0.9e-6}) {
    while (plant.last().fref_time < bias + mark) {
      plant.falling_edge();
      plant.apply(controls);
      plant.rising_edge();
    }
    near("dco_frequency at " + std::to_string(static_cast<int>(mark * 1e9)) + " ns, ppm", offset_ppm(plant.last()),
         expected_ppm(plant.last()), 1e-6);
  }

  // Stop with bias_en and start again on the same curve
  controls.bias_en = false;
  plant.falling_edge();
  plant.apply(controls);
  plant.rising_edge();
  report("bias_en low stops the DCO", !plant.last().oscillating && plant.last().dco_frequency == 0.0,
         plant.last().oscillating ? "running" : "stopped");
}

// Offset of the last point from there on
void test_hold() {
  std::printf("hold after the last point\n");
  const PlantConfig config = with_curve(kCurve, 0.0);
  const Supply supply(config);
  Dco dco(config, supply);
  dco.start(kBias + kCurve.front().time_s, 0.0);
  std::mt19937_64 random(4);
  dco.advance(kBias + 1e-6, random, false);
  const double held = dco.frequency() * (1.0 + kCurve.back().offset);
  near("cycles over 0.5 us held at +150 ppm", dco.phase_at(kBias + 1.5e-6) - dco.phase(), held * 0.5e-6, 1e-6);
  near("frequency 10 us after the last point", dco.frequency_at(kBias + 10.6e-6), held, 1e-3);
}

// A single point at 0 ppm gives the phases of the plain codes' frequency
void test_single_point() {
  std::printf("single point at 0 ppm\n");
  const PlantConfig config = with_curve({{1e-6, 0.0}}, 0.02);
  const Supply supply(config);
  Dco dco(config, supply);
  dco.set_codes(18, 8, 32);
  const double frequency = dco.frequency();
  const double diffusion = config.dco_noise_offset_hz * config.dco_noise_offset_hz * std::pow(10.0, config.dco_noise_dbc_hz / 10.0);
  std::mt19937_64 random(9);
  std::mt19937_64 replica(9);

  double time = 3.3e-6;
  double phase = 0.6;
  dco.start(time, phase);
  for (int step = 1; step <= 4; ++step) {
    const double next = 3.3e-6 + step * 7.1e-9;
    double expected = phase + frequency * (next - time) + config.dco_push_hz_per_v * supply.ripple_integral(time, next);
    same("phase " + std::to_string(step) + " without noise", dco.phase_at(next), expected);
    dco.advance(next, random, true);
    expected += std::sqrt(diffusion * (next - time)) * std::normal_distribution<double>(0.0, 1.0)(replica);
    same("phase " + std::to_string(step) + " with noise", dco.phase(), expected);
    time = next;
    phase = expected;
  }
  same("frequency with the offset", dco.frequency_at(time), frequency);

  // Compare two plants whose curves differ only in zero points after the first
  Plant one(with_curve({{1e-6, 0.0}}, 0.02), 21);
  Plant three(with_curve({{1e-6, 0.0}, {2e-6, 0.0}, {3e-6, 0.0}}, 0.02), 21);
  Controls controls;
  controls.bias_en = true;
  controls.counter_rst_n = true;
  int differing = 0;
  for (long cycle = 0; cycle < 2000; ++cycle) {
    const Measurement &a = one.rising_edge();
    const Measurement &b = three.rising_edge();
    if (a.fref_phase != b.fref_phase || a.tdc_ones != b.tdc_ones || a.count_code != b.count_code) ++differing;
    one.falling_edge();
    three.falling_edge();
    one.apply(controls);
    three.apply(controls);
  }
  report("zero points after the first change no edge", differing == 0 && one.last().oscillating,
         std::to_string(differing) + " of 2000 edges differ");
}

// Curves read from the parameter file
void test_parameters() {
  std::printf("parameter file\n");
  const PlantConfig typical = PlantConfig::from(parameters(""));
  const auto &expected = PlantConfig::typical().dco_start;
  bool same = typical.dco_start.size() == expected.size();
  for (std::size_t k = 0; same && k < expected.size(); ++k)
    same = typical.dco_start[k].time_s == expected[k].time_s && typical.dco_start[k].offset == expected[k].offset;
  report("no entry keeps the typical curve", same, std::to_string(typical.dco_start.size()) + " point(s)");

  const PlantConfig read = PlantConfig::from(parameters(
      "dco_start_0_us = 0.412\ndco_start_0_ppm = -2100.0\ndco_start_1_us = 0.450\ndco_start_1_ppm = -800.0\n"));
  report("two points read", read.dco_start.size() == 2, std::to_string(read.dco_start.size()) + " point(s)");
  if (read.dco_start.size() == 2) {
    near("point 0 time, s", read.dco_start[0].time_s, 0.412e-6, 1e-18);
    near("point 0 offset", read.dco_start[0].offset, -2100e-6, 1e-15);
    near("point 1 time, s", read.dco_start[1].time_s, 0.450e-6, 1e-18);
    near("point 1 offset", read.dco_start[1].offset, -800e-6, 1e-15);
  }
}

// Curves that must be refused, each naming the entry at fault
void test_refusals() {
  std::printf("refusals\n");
  auto refuse = [](const std::string &name, const std::string &curve, const std::string &entry) {
    throws(name, [&] { PlantConfig::from(parameters(curve)); }, entry);
  };
  const std::string first = "dco_start_0_us = 0.412\ndco_start_0_ppm = -2100\n";
  refuse("a gap in k", first + "dco_start_2_us = 0.6\ndco_start_2_ppm = 0\n", "dco_start_1_us");
  refuse("_us without its _ppm", first + "dco_start_1_us = 0.45\n", "dco_start_1_ppm");
  refuse("_ppm without its _us", first + "dco_start_1_ppm = -800\n", "dco_start_1_us");
  refuse("the first point without _us", "dco_start_0_ppm = -2100\n", "dco_start_0_us");
  refuse("two equal times", first + "dco_start_1_us = 0.412\ndco_start_1_ppm = -800\n", "dco_start_1_us");
  refuse("a time going back",
         first + "dco_start_1_us = 0.45\ndco_start_1_ppm = -800\ndco_start_2_us = 0.44\ndco_start_2_ppm = 0\n",
         "dco_start_2_us");
  refuse("a negative first time", "dco_start_0_us = -0.001\ndco_start_0_ppm = 0\n", "dco_start_0_us");
  refuse("an offset of -1e6 ppm", first + "dco_start_1_us = 0.45\ndco_start_1_ppm = -1e6\n", "dco_start_1_ppm");
  refuse("an offset below -1e6 ppm", "dco_start_0_us = 0.412\ndco_start_0_ppm = -2e6\n", "dco_start_0_ppm");
  refuse("an unknown unit", first + "dco_start_1_ns = 450\n", "dco_start_1_ns");
  refuse("an unknown name", first + "dco_start_phase = 0.5\n", "dco_start_phase");
  refuse("an index with a leading zero", first + "dco_start_01_us = 0.45\n", "dco_start_01_us");

  // Curves built in code
  const PlantConfig config = PlantConfig::typical();
  const Supply supply(config);
  throws("a curve without points", [&] { Dco dco(with_curve({}, 0.0), supply); }, "");
  throws("a curve built out of order", [] { Plant plant(with_curve({{1e-6, 0.0}, {0.5e-6, 0.0}}, 0.0)); }, "");
}

}  // namespace

int main() {
  test_phase();
  test_start();
  test_hold();
  test_single_point();
  test_parameters();
  test_refusals();
  std::printf("plant: %d passed, %d failed\n", passed, failed);
  return failed == 0 && passed > 0 ? 0 : 1;
}
