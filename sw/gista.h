#ifndef GISTA_H
#define GISTA_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* register offsets */
#define GISTA_CTRL    0x00u
#define GISTA_STATUS  0x04u
#define GISTA_CODES   0x08u
#define GISTA_TRIM    0x0Cu
#define GISTA_COUNTS  0x10u
#define GISTA_LOCKCFG 0x14u

/* CTRL */
#define GISTA_CTRL_ENABLE        (1u << 0)
#define GISTA_CTRL_START         (1u << 1)
#define GISTA_CTRL_OVERRIDE      (1u << 2)
#define GISTA_CTRL_N(n)          (((uint32_t)(n) & 0x1Fu) << 3)
#define GISTA_CTRL_DCO_WAIT(c)   (((uint32_t)(c) & 0xFFu) << 8)

/* STATUS */
#define GISTA_STATUS_STATE(v)    ((v) & 0x7u)
#define GISTA_STATUS_LOCKED      (1u << 3)
#define GISTA_STATUS_LOST        (1u << 4)
#define GISTA_STATUS_ERROR(v)    (((v) >> 5) & 0x3u)
#define GISTA_STATUS_FINE_LOCKED (1u << 7)
#define GISTA_STATUS_DONE        (1u << 10)

/* CODES */
#define GISTA_CODES_BAND(v)      ((v) & 0x1Fu)
#define GISTA_CODES_FINE(v)      (((v) >> 8) & 0xFFu)
#define GISTA_CODES_PROP(v)      (((v) >> 16) & 0x3Fu)

/* sequencer states */
#define GISTA_STATE_IDLE     0u
#define GISTA_STATE_DCO_WAIT 1u
#define GISTA_STATE_SEARCH   2u
#define GISTA_STATE_TRIM     3u
#define GISTA_STATE_ACQUIRE  4u
#define GISTA_STATE_LOCKED   5u
#define GISTA_STATE_READY    6u
#define GISTA_STATE_FAILED   7u

/* return codes, equal to the STATUS error field */
#define GISTA_OK          0
#define GISTA_ERR_RANGE   1
#define GISTA_ERR_CAL     2
#define GISTA_ERR_TIMEOUT 3

/* reference cycles between DCO enable and the first count */
#define GISTA_DCO_WAIT_CYCLES 16u

/* STATUS polls of GISTA_POLL_CYCLES each before the code gives up on done */
#define GISTA_POLL_CYCLES 8u
#define GISTA_POLL_LIMIT  1000u

/* provided by the platform: one APB transfer each, and a wait in 250 MHz reference cycles */
void     gista_write(uint32_t offset, uint32_t value);
uint32_t gista_read(uint32_t offset);
void     gista_wait(uint32_t cycles);

/* enables, searches, trims and waits for lock at n x 250 MHz; returns GISTA_OK or an error code */
int gista_bringup(unsigned n);

/* clears enable, which stops the DCO and holds the dividers */
void gista_disable(void);

#ifdef __cplusplus
}
#endif

#endif
