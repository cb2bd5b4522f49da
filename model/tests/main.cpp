#include <cstdio>
#include <exception>

#include "check.hpp"

namespace check {

std::vector<Case>& registry() {
    static std::vector<Case> cases;
    return cases;
}

static std::string directory;

const std::string& cases_dir() { return directory; }

}  // namespace check

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: model_tests CASES_DIR\n");
        return 2;
    }
    check::directory = argv[1];

    int passed = 0, failed = 0;
    for (const auto& test : check::registry()) {
        try {
            test.body();
            ++passed;
            std::printf("PASS %s\n", test.name.c_str());
        } catch (const std::exception& error) {
            ++failed;
            std::printf("FAIL %s: %s\n", test.name.c_str(), error.what());
        }
    }
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 && passed > 0 ? 0 : 1;
}
