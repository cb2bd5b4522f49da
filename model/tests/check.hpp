// Minimal test registry for the model's own tests
#pragma once

#include <cmath>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace check {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Case {
    std::string name;
    std::function<void()> body;
};

std::vector<Case>& registry();
const std::string& cases_dir();

struct Register {
    Register(const char* name, std::function<void()> body) { registry().push_back({name, std::move(body)}); }
};

inline void near(double actual, double expected, double tolerance, const char* what, int line) {
    if (!(std::fabs(actual - expected) <= tolerance)) {
        std::ostringstream message;
        message.precision(10);
        message << "line " << line << ": " << what << " = " << actual << ", expected " << expected << " +- " << tolerance;
        throw Failure(message.str());
    }
}

inline void truth(bool value, const char* what, int line) {
    if (!value) throw Failure("line " + std::to_string(line) + ": " + what);
}

}  // namespace check

#define TEST_CASE(name)                                  \
    static void name();                                  \
    static check::Register register_##name(#name, name); \
    static void name()

#define CHECK(condition) check::truth((condition), #condition, __LINE__)
#define CHECK_NEAR(actual, expected, tolerance) check::near((actual), (expected), (tolerance), #actual, __LINE__)

#define CHECK_THROWS(statement, text)                                                      \
    do {                                                                                   \
        bool thrown = false;                                                               \
        try {                                                                              \
            statement;                                                                     \
        } catch (const std::exception& error) {                                            \
            thrown = true;                                                                 \
            if (std::string(error.what()).find(text) == std::string::npos)                 \
                throw check::Failure("line " + std::to_string(__LINE__) + ": message '" + \
                                     error.what() + "' lacks '" + text + "'");             \
        }                                                                                  \
        if (!thrown) throw check::Failure("line " + std::to_string(__LINE__) + ": no error from " #statement); \
    } while (0)
