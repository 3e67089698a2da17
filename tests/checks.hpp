#pragma once

#include <cmath>
#include <functional>
#include <iostream>
#include <string>

// Counts and checks shared by the unit test programs
namespace checks {

inline int passed = 0;
inline int failed = 0;

inline void check(const std::string& name, bool condition, const std::string& detail = "") {
    if (condition) {
        ++passed;
        return;
    }
    ++failed;
    std::cout << "FAIL " << name << (detail.empty() ? "" : ": " + detail) << "\n";
}

inline void same(const std::string& name, const std::string& value, const std::string& expected) {
    check(name, value == expected, "got '" + value + "', expected '" + expected + "'");
}

inline void near(const std::string& name, double value, double expected, double tolerance = 1e-9) {
    check(name, std::fabs(value - expected) <= tolerance,
          "got " + std::to_string(value) + ", expected " + std::to_string(expected));
}

inline void relative(const std::string& name, double value, double expected, double tolerance) {
    check(name, std::fabs(value - expected) <= tolerance * std::fabs(expected),
          "got " + std::to_string(value) + ", expected " + std::to_string(expected));
}

inline void throws(const std::string& name, const std::function<void()>& action) {
    try {
        action();
    } catch (const std::exception&) {
        ++passed;
        return;
    }
    ++failed;
    std::cout << "FAIL " << name << ": no exception\n";
}

inline void runs(const std::string& name, const std::function<void()>& action) {
    try {
        action();
    } catch (const std::exception& error) {
        ++failed;
        std::cout << "FAIL " << name << ": " << error.what() << "\n";
    }
}

}  // namespace checks
