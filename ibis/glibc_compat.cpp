// Older glibc symbols for the AMI library

#include <dlfcn.h>
#include <link.h>
#include <pthread.h>
#include <sys/stat.h>

#include <cstdint>

extern "C" {

// The static libstdc++ and libgcc archives were built against glibc 2.41. Each wrapper below
// takes a reference that would need a glibc newer than 2.17 and sends it to a GLIBC_2.2.5 symbol
// that does the same thing. The Makefile passes --wrap for every name wrapped here.
int compat_fxstat64(int version, int descriptor, struct stat64* status);
int compat_pthread_once(pthread_once_t* control, void (*routine)()) __attribute__((weak));
int compat_pthread_key_create(pthread_key_t* key, void (*destructor)(void*));
double compat_log(double value);

__asm__(".symver compat_fxstat64, __fxstat64@GLIBC_2.2.5");
__asm__(".symver compat_pthread_once, pthread_once@GLIBC_2.2.5");
__asm__(".symver compat_pthread_key_create, __pthread_key_create@GLIBC_2.2.5");
__asm__(".symver compat_log, log@GLIBC_2.2.5");

// fstat64 became a library symbol in 2.33. Before that the header called __fxstat64 with
// _STAT_VER 1, which is what this does.
int __wrap_fstat64(int descriptor, struct stat64* status) {
    return compat_fxstat64(1, descriptor, status);
}

// Before 2.34 pthread_once lived in libpthread, so the reference is weak. A process that has not
// loaded libpthread cannot have a second thread, and a plain flag is then enough.
int __wrap_pthread_once(pthread_once_t* control, void (*routine)()) {
    if (compat_pthread_once != nullptr) {
        return compat_pthread_once(control, routine);
    }
    if (*control == PTHREAD_ONCE_INIT) {
        *control = PTHREAD_ONCE_INIT + 1;
        routine();
    }
    return 0;
}

// libgcc only tests this symbol's address to see whether threads may run. A defined wrapper
// makes the answer always yes, as it is on glibc 2.34 and later, so the unwinder keeps its locks.
int __wrap___pthread_key_create(pthread_key_t* key, void (*destructor)(void*)) {
    return compat_pthread_key_create(key, destructor);
}

// The 2.29 log dropped the SVID error wrapper. The driver's jitter source takes the log of a
// number in (0, 1] only, where both versions return the same value.
double __wrap_log(double value) {
    return compat_log(value);
}

// libstdc++ skips its atomic reference counts when glibc says the process has one thread.
// Zero keeps the atomic ones, which are right in every process.
char __wrap___libc_single_threaded = 0;

}  // extern "C"

namespace {

struct Search {
    std::uintptr_t address;
    dl_find_object* result;
};

int find_segment(dl_phdr_info* info, std::size_t, void* data) {
    auto* search = static_cast<Search*>(data);
    bool inside = false;
    std::uintptr_t low = UINTPTR_MAX;
    std::uintptr_t high = 0;
    void* frames = nullptr;
    for (int index = 0; index < info->dlpi_phnum; ++index) {
        const ElfW(Phdr)& header = info->dlpi_phdr[index];
        const std::uintptr_t start = info->dlpi_addr + header.p_vaddr;
        if (header.p_type == PT_LOAD) {
            low = start < low ? start : low;
            high = start + header.p_memsz > high ? start + header.p_memsz : high;
            inside = inside || (search->address >= start && search->address < start + header.p_memsz);
        } else if (header.p_type == PT_GNU_EH_FRAME) {
            frames = reinterpret_cast<void*>(start);
        }
    }
    if (!inside) {
        return 0;
    }
    *search->result = {};
    search->result->dlfo_map_start = reinterpret_cast<void*>(low);
    search->result->dlfo_map_end = reinterpret_cast<void*>(high);
    search->result->dlfo_eh_frame = frames;
    return 1;
}

}  // namespace

// libgcc's unwinder asks _dl_find_object (2.35) for the PT_GNU_EH_FRAME segment that holds a
// return address and reads nothing but dlfo_eh_frame from the answer. dl_iterate_phdr finds the
// same segment, as libgcc did itself before 2.35.
extern "C" int __wrap__dl_find_object(void* address, dl_find_object* result) {
    Search search{reinterpret_cast<std::uintptr_t>(address), result};
    return dl_iterate_phdr(find_segment, &search) == 1 ? 0 : -1;
}
