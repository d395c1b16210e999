// DPI functions for the logic testbench

#include "raistep_model.hpp"

#include <cmath>
#include <cstdio>
#include <exception>
#include <memory>
#include <stdexcept>
#include <vector>

namespace {

struct Handle {
    std::unique_ptr<raistep::Model> model;
    std::unique_ptr<raistep::Link> link;
};

std::vector<std::unique_ptr<Handle>> handles;

Handle* find(int handle) {
    if (handle < 0 || handle >= static_cast<int>(handles.size()) || !handles[handle]) {
        std::fprintf(stderr, "raistep model: no open handle %d\n", handle);
        return nullptr;
    }
    return handles[handle].get();
}

bool valid_code(int code) {
    if (code < 0 || code > raistep::top_code) {
        std::fprintf(stderr, "raistep model: code %d is not from 0 to %d\n", code, raistep::top_code);
        return false;
    }
    return true;
}

}  // namespace

extern "C" int model_open(const char* params, double loss_db, double noise_mv, double rj_ps, int seed) {
    try {
        if (params == nullptr) {
            throw std::runtime_error("no parameter file given");
        }
        if (!(std::isfinite(noise_mv) && noise_mv >= 0 && std::isfinite(rj_ps) && rj_ps >= 0)) {
            throw std::runtime_error("noise and jitter must be finite and not negative");
        }
        auto handle = std::make_unique<Handle>();
        handle->model = std::make_unique<raistep::Model>(raistep::read_parameters(params), loss_db);
        handle->link = std::make_unique<raistep::Link>(*handle->model, noise_mv * 1e-3, rj_ps * 1e-12,
                                                       static_cast<std::uint64_t>(static_cast<std::uint32_t>(seed)));
        handles.push_back(std::move(handle));
        const int index = static_cast<int>(handles.size()) - 1;
        std::fprintf(stderr,
                     "raistep model: handle %d, %s at %s, %.1f dB line, received bits lag the sent ones by %lld bits\n",
                     index, params, handles[index]->model->parameters().corner.c_str(), loss_db,
                     handles[index]->link->lag());
        return index;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "raistep model: model_open failed: %s\n", error.what());
        return -1;
    }
}

// takes effect from the next byte
extern "C" int model_set_code(int handle, int code) {
    Handle* open = find(handle);
    if (open == nullptr || !valid_code(code)) {
        return -1;
    }
    open->link->set_code(code);
    return 0;
}

extern "C" int model_send_byte(int handle, int byte_value) {
    Handle* open = find(handle);
    if (open == nullptr) {
        return -1;
    }
    try {
        return open->link->send_byte(byte_value);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "raistep model: model_send_byte failed: %s\n", error.what());
        return -1;
    }
}

extern "C" int model_clean(int handle, int code, int bits) {
    Handle* open = find(handle);
    if (open == nullptr || !valid_code(code)) {
        return -1;
    }
    try {
        return open->model->clean(code, bits) ? 1 : 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "raistep model: model_clean failed: %s\n", error.what());
        return -1;
    }
}

// model_clean on PRBS7 (0), PRBS15 (1) or PRBS31 (2), numbered as the pattern register
extern "C" int model_clean_pattern(int handle, int code, int bits, int pattern) {
    Handle* open = find(handle);
    if (open == nullptr || !valid_code(code)) {
        return -1;
    }
    try {
        return open->model->clean(code, bits, raistep::pattern_numbered(pattern)) ? 1 : 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "raistep model: model_clean_pattern failed: %s\n", error.what());
        return -1;
    }
}

extern "C" void model_close(int handle) {
    if (find(handle) != nullptr) {
        handles[handle].reset();
    }
}
